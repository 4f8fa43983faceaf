"""The design JSON model and its atomic save."""

from __future__ import annotations

import json
import math
import os
import tempfile
from pathlib import Path
from typing import Annotated, Literal, Optional

from pydantic import AfterValidator, BaseModel, ConfigDict, Field, ValidationError, model_validator

from boxbiq.sizing import BLOCK_CELL, POSITIONS, SizingError, check_sizing, ota_cell  # noqa: F401

SCHEMA_VERSION = 1


def _finite_positive(value: float) -> float:
    if not math.isfinite(value) or value <= 0:
        raise ValueError("must be finite and above 0")
    return value


Positive = Annotated[float, AfterValidator(_finite_positive)]
Values = dict[str, Positive]


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid", strict=False)


class Pair(Strict):
    """A pole pair, normalised: w0 in rad/s against the requested w0 = 1."""
    w0: Positive
    q: Positive


class ElementSet(Strict):
    ideal: Values
    compensated: Optional[Values]


class Units(Strict):
    """Unit elements of the fully differential Tow-Thomas: each resistor a series string of equal rppd
    segments, each capacitor a number of equal cap_cmim units."""
    counts: dict[str, Annotated[int, Field(ge=1, le=64)]]
    r_unit_ohm: Positive
    c_unit_f: Positive
    q_units: Positive           # the Q that the whole-unit counts give with an ideal op-amp


class Pairs(Strict):
    ideal_at_gbn: Optional[Pair]     # the ideal values with the finite GB: the drift that compensation removes
    compensated: Optional[Pair]


class Loads(Strict):
    """What the block drives: on each output c_load_f to ground, and r_diff_ohm between the outputs (the next
    section's input). The OTA is sized for these."""
    c_load_f: Positive
    r_diff_ohm: Positive


class OtaCorner(Strict):
    """Predicted figures of one OTA at a corner, from the gm/ID tables (boxbiq.ota.size)."""
    gb_hz: Positive                 # gm1 / (2 pi Cc)
    ugf_ol_hz: Positive             # open loop with the output loads (the ota_char bench's gbw_mhz)
    ugf_dm_hz: Positive
    pm_deg: float                   # differential loop in the filter's loading
    ugf_cm_hz: Positive
    pm_cm_deg: float
    idd_a: Positive                 # one OTA, its IBIAS branch included
    vn_in_10k_v_rthz: Positive
    vn_in_white_v_rthz: Positive
    headroom_v: float
    headroom_device: str
    p2_hz: Positive
    zero_hz: float
    pm_hand_deg: float
    lg_100k_db: Optional[float] = None     # DM loop gain at 100 kHz (the thd row's frequency)
    i_load_pk_a: Optional[float] = None    # each side's load current at 100 kHz, 1 Vppd
    i2_a: Optional[float] = None           # second-stage current
    hd3_in_v: Optional[float] = None       # the output stage's third harmonic referred to the input


class Ota(Strict):
    """The OTA as `boxbiq ota` sized it: the sizing that the netlist and layout read, and what it predicts."""
    generated_by: str
    tables: str                     # the gm/ID tables' manifest digest
    sizing: dict                    # cell, bias, mos, res, cap: the structure that boxbiq.netlist checks
    corners: dict[str, OtaCorner]
    worst: dict[str, str]
    design: dict[str, bool | float | str]
    filter_loads: dict[str, Optional[float]]   # what the OTA was sized against in its own place
    choice: dict = {}               # how GB and the current were chosen: the floors and the candidates

    @model_validator(mode="after")
    def _sizing_is_drawable(self):
        try:
            check_sizing(dict(self.sizing), "ota.sizing")
        except SizingError as error:
            raise ValueError(str(error)) from None
        return self


def _on_grid(value: float) -> float:
    if abs(value * 1e8 - round(value * 1e8)) > 1e-6:
        raise ValueError(f"{value!r} m is off the layout's 10 nm grid")
    return value


def _length(low: float, high: float):
    return Annotated[float, Field(ge=low, le=high, allow_inf_nan=False), AfterValidator(_on_grid)]


RppdW = _length(0.5e-6, 50e-6)
RppdL = _length(0.5e-6, 1e-3)
CmimSide = _length(1.14e-6, 100e-6)
Count = Annotated[int, Field(ge=1, le=64, strict=True)]
VCM_SEGMENT_L_MAX = 120e-6


class RppdString(Strict):
    """A resistor of the block: segments equal rppd in series (b = 0), ohm of one segment at tt, 27 C."""
    segments: Count
    w: RppdW
    l: RppdL
    ohm: Positive


class RppdSegment(Strict):
    w: RppdW
    l: RppdL
    ohm: Positive


class CapUnit(Strict):
    """One square cap_cmim; farad at tt, 27 C."""
    w: CmimSide
    l: CmimSide
    farad: Positive

    @model_validator(mode="after")
    def _square(self):
        if self.w != self.l:
            raise ValueError(f"w {self.w!r} and l {self.l!r} differ: the unit is square")
        return self


class CapBank(Strict):
    units: Count


class BlockMos(Strict):
    kind: Literal["nmos", "pmos"]
    w: Annotated[float, Field(ge=0.3e-6, le=1e-3, allow_inf_nan=False)]
    l: Annotated[float, Field(ge=0.45e-6, le=20e-6, allow_inf_nan=False)]
    ng: Count

    @model_validator(mode="after")
    def _fingers(self):
        if self.w / self.ng < 0.3e-6 * (1 - 1e-9):
            raise ValueError(f"w {self.w:g} in ng {self.ng} is a finger under 0.3 um")
        return self


class BlockRes(Strict):
    rin: RppdString
    r12: RppdString
    r21: RppdString
    rq: RppdString


class BlockCap(Strict):
    c1: CapBank
    c2: CapBank


class BlockBias(Strict):
    mn: BlockMos
    mp: BlockMos


class Block(Strict):
    """The filter's own elements as drawn: what `boxbiq ota` sized after the compensation, for the netlist and
    the layout. Lengths are on the 10 nm grid, values from the kit's models at tt, 27 C (boxbiq.passives)."""
    generated_by: str
    res: BlockRes
    replica: RppdSegment            # one segment at units.r_unit_ohm, before compensation
    cap_unit: CapUnit
    cap: BlockCap
    r0c0_s: Positive                # replica.ohm * cap_unit.farad
    vcm: RppdString                 # the VDD/2 divider: RVH and RVL of this string each
    bias: BlockBias

    @model_validator(mode="after")
    def _vcm_segments(self):
        if self.vcm.l > VCM_SEGMENT_L_MAX * (1 + 1e-9):
            raise ValueError(f"vcm.l: {self.vcm.l:g} m, longer than a segment may be ({VCM_SEGMENT_L_MAX:g} m)")
        return self


class Complement(Strict):
    """How a notch or allpass was made from a bandpass (Hc = 1 - H): its input and ground swapped, or for a fully
    differential design the input fed forward into the network's own nodes."""
    of_shape: Literal["bp"]
    centre_gain: float               # the bandpass's H(j w0) after it was set
    swapped_inputs: bool             # INP and INN swapped first (a differential design's inverting bandpass)
    notes: str
    construction: Literal["swap", "fully-differential"] = "swap"
    feedforward: list[str] = []      # the elements added to the bandpass's network
    netlist: Optional[str] = None    # the complement's half circuit (boxbiq/theory/circuit.py's language)


class Design(Strict):
    schema_version: Literal[1]
    generated_by: str
    name: str
    topology: Literal["tow-thomas", "mfb", "sallen-key"]
    shape: Literal["lp", "bp", "hp", "notch", "allpass"]
    diff: bool
    design: Optional[str]
    f0_hz: Optional[Positive]
    q: Positive
    gbn: Optional[Positive]
    normalized: ElementSet
    scaled: Optional[ElementSet]     # SI: ohm and farad, at f0_hz
    pairs: Pairs
    units: Optional[Units]
    loads: Optional[Loads]
    ota: Optional[dict[Literal["ota1", "ota2"], Ota]]   # one sizing a position, each its own cell
    complement: Optional[Complement]
    block: Optional[Block] = None    # may be absent: synth and complement give none
    prediction: Optional[dict] = None   # boxbiq ota: the filter's drift over the corners and the sign flip

    @model_validator(mode="after")
    def _block_has_the_counts(self):
        if self.block is None:
            return self
        if self.units is None:
            raise ValueError("block: the design has no units for its segments and cap units")
        counts = self.units.counts
        got = {"res.rin.segments": (self.block.res.rin.segments, "Rin"),
               "res.r12.segments": (self.block.res.r12.segments, "R12"),
               "res.r21.segments": (self.block.res.r21.segments, "R21"),
               "res.rq.segments": (self.block.res.rq.segments, "Rq"),
               "cap.c1.units": (self.block.cap.c1.units, "C1"), "cap.c2.units": (self.block.cap.c2.units, "C2")}
        for key, (value, name) in got.items():
            if counts.get(name) != value:
                raise ValueError(f"block.{key}: {value} against units.counts.{name} {counts.get(name)}")
        return self

    @model_validator(mode="after")
    def _each_position_its_cell(self):
        if self.ota is None:
            return self
        if set(self.ota) != {"ota1", "ota2"}:
            raise ValueError(f"ota: needs the positions ota1 and ota2, got {', '.join(sorted(self.ota)) or 'none'}")
        for position, made in self.ota.items():
            want = ota_cell(position)
            if made.sizing.get("cell") != want:
                raise ValueError(f"ota.{position}.sizing.cell: {made.sizing.get('cell')!r}, not {want!r}")
        return self


class DesignError(ValueError):
    """A design JSON that can't be read, names the key."""


def _where(error: ValidationError) -> str:
    first = error.errors()[0]
    key = ".".join(str(part) for part in first["loc"]) or "(top)"
    return f"{key}: {first['msg']}"


def parse(text: str, source: str = "design") -> Design:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{source}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"{source}: not a JSON object")
    try:
        return Design.model_validate(data)
    except ValidationError as error:
        raise DesignError(f"{source}: {_where(error)}") from None


def load(path: str | os.PathLike) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: can't be read: {error}") from None
    return parse(text, str(path))


def dumps(design: Design) -> str:
    return json.dumps(design.model_dump(mode="json"), indent=2, sort_keys=False) + "\n"


def save(design: Design, path: str | os.PathLike) -> None:
    """Write atomically: a temporary file beside the target, renamed into place."""
    path = Path(path)
    text = dumps(Design.model_validate(design.model_dump()))
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(name, path)
    except BaseException:
        Path(name).unlink(missing_ok=True)
        raise
