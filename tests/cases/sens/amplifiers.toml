# Test input for tests/test_sens.py: bare amplifiers in the theory's netlist form. Each built case is a
# non-inverting amplifier whose composite gain is checked against the closed form at its own K; each refused
# case names a phrase of the error it must raise.

[[built]]
name = "k3_divider_listed_after"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
"""
values = { Rf = 2.0, Rg = 1.0 }
k = 3.0

[[built]]
name = "k5_divider_listed_first_ends_swapped"
netlist = """
Rf out x
Rg 0 x
E1 out 0 opamp in x
"""
values = { Rf = 4.0, Rg = 1.0 }
k = 5.0

[[built]]
name = "k1_25_small_feedback_resistor"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
"""
values = { Rf = 0.25, Rg = 1.0 }
k = 1.25

[[refused]]
name = "capacitor_at_the_tap"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
C1 x 0
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "foot_on_a_node"
netlist = """
R1 in a
R2 a 0
E1 out 0 opamp in x
Rg x a
Rf x out
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "three_resistors_at_the_tap"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
R3 x out
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "both_resistors_to_the_output"
netlist = """
E1 out 0 opamp in x
Rg x out
Rf x out
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "v_plus_on_the_output"
netlist = """
E1 out 0 opamp out x
Rg x 0
Rf x out
R1 in out
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "tap_read_by_a_second_op_amp"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
E2 y 0 opamp x y
"""
says = "neither at ground nor a follower, nor a non-inverting gain"

[[refused]]
name = "garbled_op_amp_line"
netlist = """
E1 out 0 opamp in
Rg x 0
Rf x out
"""
says = "netlist line not understood"

[[refused]]
name = "copy_name_taken"
netlist = """
E1 out 0 opamp in x
Rg x 0
Rf x out
Rf_e1 in 0
"""
says = "already in the netlist"
