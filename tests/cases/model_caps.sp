* A test case of notch.model.capacitors: a notch subcircuit with a plain capacitor and no C1 array.
.subckt notch vin vcm y out
cwy y vcm 80f   ; a wiring estimate, plain
xc2a y vin cap_cmim w=51.6u l=51.6u
.ends notch
