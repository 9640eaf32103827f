"""The circuit around the IP that the command benches and the tester share: supplies, the PTAT input,
the trim pins, test mode, vcm, vin and the ADC's 2 pF (architecture.md, "Ports")."""

VCM = 0.4


def bits(code):
    """The trim pins t0..t4 (t4 the MSB) of a code in 0..31, as 0 or 1."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0..31")
    return [(code >> k) & 1 for k in range(5)]


def circuit(vin="dc {vcm}", tm="0", save="v(out)"):
    """The IP in its bench. Pins t0..t4 follow the parameters b0..b4 (alterparam sets a code); tm and vin
    take source specifications. vdd, iptat come from the corner."""
    return f"""\
.param vcm={VCM} b0=0 b1=0 b2=0 b3=0 b4=1
vdd  vdd 0 {{vdd}}
vcm  vcm 0 {{vcm}}
vin  vin 0 {vin}
iref vdd ibias {{iptat}}
vt0  t0 0 {{b0*vdd}}
vt1  t1 0 {{b1*vdd}}
vt2  t2 0 {{b2*vdd}}
vt3  t3 0 {{b3*vdd}}
vt4  t4 0 {{b4*vdd}}
vtm  tm 0 {tm}
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
"""


def set_code(code):
    """Control lines that set a code's pins (then a reset takes them in)."""
    return "".join(f"alterparam b{k}={b}\n" for k, b in enumerate(bits(code)))
