* lp1m stand-in: a behavioural stage, vod = a vid + c vid^2 + b vid^3 around VDD/2
* cubic_a, square_c and cubic_b are .params of the test's deck.
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
Rib IBIAS VSS 10k
Rvh VDD vcm 10k
Rvl vcm VSS 10k
Bp OUTP VSS V = v(vcm) + 0.5*({cubic_a}*v(INP,INN) + {square_c}*v(INP,INN)*v(INP,INN) + {cubic_b}*v(INP,INN)*v(INP,INN)*v(INP,INN))
Bn OUTN VSS V = v(vcm) - 0.5*({cubic_a}*v(INP,INN) + {square_c}*v(INP,INN)*v(INP,INN) + {cubic_b}*v(INP,INN)*v(INP,INN)*v(INP,INN))
.ends lp1m
