* ota_char_control: the analyses and figures of ota_char1 and ota_char2
* The including deck names its nodes as these lines read them: op/on the DUT's output pins, opl/onl the
* filter side of xpo, snsp/snsn its sense pins, olip/olin/olop/olon the pins of Xol, sel the review switch.
.control
op
let idd_ma = -i(vdd)*1e3
let vocm_mv = (v(op) + v(on))/2*1e3
print idd_ma vocm_mv
* control variable, since vectors of the op plot are out of reach after the AC runs
if v(sel) > 0.5
  set review_cm_outputs
end

* differential loop at the outputs, run V
alter @v.xpo.vinjp[acmag] = 0.5
alter @v.xpo.vinjn[acmag] = 0.5
alter @v.xpo.vinjn[acphase] = 180
ac dec 40 10 3g
set plot_dmv = $curplot
let lg_b = i(v.xpo.vinjn) - i(v.xpo.vinjp)
let lg_d = v(opl) - v(onl)
let a_ol = (v(olop) - v(olon))/(v(olip) - v(olin))
let a_ol_db = db(a_ol)
let a_ol_mag = mag(a_ol)
meas ac dc_gain_db find a_ol_db at=10
meas ac gbw_hz when a_ol_mag=1 fall=1
let gbw_mhz = gbw_hz/1e6
print dc_gain_db gbw_mhz
* run I
alter @v.xpo.vinjp[acmag] = 0
alter @v.xpo.vinjn[acmag] = 0
alter @i.xpo.iinjp[acmag] = 0.5
alter @i.xpo.iinjn[acmag] = 0.5
alter @i.xpo.iinjn[acphase] = 180
ac dec 40 10 3g
let lg_a = i(v.xpo.vinjn) - i(v.xpo.vinjp)
let lg_c = v(opl) - v(onl)
let t_dm = tian_lg(lg_a, {$plot_dmv}.lg_b, lg_c, {$plot_dmv}.lg_d)
let t_dm_mag = mag(t_dm)
let t_dm_ph = 180/pi*cph(t_dm)
let lg_dm_dc_db = db(t_dm_mag[0])
print lg_dm_dc_db
meas ac ugf_dm_hz when t_dm_mag=1 fall=1
meas ac ph_dm_deg find t_dm_ph at=ugf_dm_hz
let pm_dm_deg = 180 + ph_dm_deg
let ugf_dm_mhz = ugf_dm_hz/1e6
print pm_dm_deg ugf_dm_mhz
* back to two wires: magnitudes and phases
alter @v.xpo.vinjn[acphase] = 0
alter @i.xpo.iinjp[acmag] = 0
alter @i.xpo.iinjn[acmag] = 0
alter @i.xpo.iinjn[acphase] = 0

* CMFB loop at the sense pins, run V
alter @v.xps.vinjp[acmag] = 1
alter @v.xps.vinjn[acmag] = 1
ac dec 40 10 3g
set plot_cmv = $curplot
let lg_b = -(i(v.xps.vinjp) + i(v.xps.vinjn))/2
let lg_d = (v(snsp) + v(snsn))/2
* run I
alter @v.xps.vinjp[acmag] = 0
alter @v.xps.vinjn[acmag] = 0
alter @i.xps.iinjp[acmag] = 1
alter @i.xps.iinjn[acmag] = 1
ac dec 40 10 3g
let lg_a = -(i(v.xps.vinjp) + i(v.xps.vinjn))/2
let lg_c = (v(snsp) + v(snsn))/2
let t_cm = tian_lg(lg_a, {$plot_cmv}.lg_b, lg_c, {$plot_cmv}.lg_d)
let t_cm_mag = mag(t_cm)
let t_cm_ph = 180/pi*cph(t_cm)
let lg_cm_dc_db = db(t_cm_mag[0])
print lg_cm_dc_db
meas ac ugf_cm_hz when t_cm_mag=1 fall=1
meas ac ph_cm_deg find t_cm_ph at=ugf_cm_hz
let pm_cm_deg = 180 + ph_cm_deg
let ugf_cm_mhz = ugf_cm_hz/1e6
print pm_cm_deg ugf_cm_mhz
alter @i.xps.iinjp[acmag] = 0
alter @i.xps.iinjn[acmag] = 0

* review only: the output probe run in common mode, sense pins left on the output pins
if $?review_cm_outputs
  alter @v.xpo.vinjp[acmag] = 1
  alter @v.xpo.vinjn[acmag] = 1
  ac dec 40 10 3g
  set plot_cov = $curplot
  let lg_b = -(i(v.xpo.vinjp) + i(v.xpo.vinjn))/2
  let lg_d = (v(opl) + v(onl))/2
  alter @v.xpo.vinjp[acmag] = 0
  alter @v.xpo.vinjn[acmag] = 0
  alter @i.xpo.iinjp[acmag] = 1
  alter @i.xpo.iinjn[acmag] = 1
  ac dec 40 10 3g
  let lg_a = -(i(v.xpo.vinjp) + i(v.xpo.vinjn))/2
  let lg_c = (v(opl) + v(onl))/2
  let t_co = tian_lg(lg_a, {$plot_cov}.lg_b, lg_c, {$plot_cov}.lg_d)
  let t_co_mag = mag(t_co)
  let lg_cm_outprobe_dc_db = db(t_co_mag[0])
  let lg_cm_outprobe_max_db = db(vecmax(t_co_mag))
  print lg_cm_outprobe_dc_db lg_cm_outprobe_max_db
  let t_co_ph = 180/pi*cph(t_co)
  meas ac ugf_cm_outprobe_hz when t_co_mag=1 fall=1
  meas ac ph_cm_outprobe_deg find t_co_ph at=ugf_cm_outprobe_hz
  let pm_cm_outprobe_deg = 180 + ph_cm_outprobe_deg
  let ugf_cm_outprobe_mhz = ugf_cm_outprobe_hz/1e6
  print pm_cm_outprobe_deg ugf_cm_outprobe_mhz
end
.endc
