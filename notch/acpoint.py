"""The response at one fixed code and one operating condition, for the command benches that hold a trimmed
code while something else moves: the supply and the temperature (benches/trim_pvt.py) and vin's DC level
(benches/vin_offset.py).

at() moves the supply, the temperature and the PTAT input that follows it, by lines placed after signoff's
header (ngspice takes the last .param and .temp); the models and the sample stay the header's. response()
runs one deck at a code and reads back, from that run, the supply, temperature and PTAT current that the
simulator used, so a bench can show that the condition took effect.
"""

import dataclasses
from dataclasses import dataclass

import numpy as np

from notch import acfit
from notch.fixture import run, start
from notch.spice import read_ac

IPTAT_NOMINAL = 20e-9   # A at 27 C (the locked tt corner)
T_NOMINAL = 27.0        # C


def iptat(temp):
    """The PTAT input at temp (C): 20 nA at 27 C, proportional to absolute temperature."""
    return IPTAT_NOMINAL * (temp + 273.15) / (T_NOMINAL + 273.15)


def at(setting, vdd, temp):
    """A copy of setting whose decks run at supply vdd (V) and temperature temp (C), with the PTAT input at
    iptat(temp); the process, the models and the sample are the header's."""
    lines = f".temp {temp:g}\n.param vdd={vdd:g}\n.param iptat={iptat(temp):.6g}\n"
    return dataclasses.replace(setting, header=setting.header + lines, vdd=vdd)


@dataclass
class Response:
    """The response vin to out from 10 to 250 Hz at one code, its DC gain, and the condition of its run."""

    f: np.ndarray
    h: np.ndarray
    gdc: float      # dB
    vdd: float      # V, v(vdd) in the run's operating point
    temp: float     # C, the simulator's temperature (a B source of `temper`)
    iptat: float    # A, the PTAT source's value in the run

    def atten_60(self):
        """Gain at DC minus gain at 60 Hz (dB), as trim_ac computes it."""
        return self.gdc - acfit.gain_db(self.f, self.h, 60.0)

    def rel(self, at_hz):
        """Gain at at_hz relative to the DC gain (dB)."""
        return acfit.gain_db(self.f, self.h, at_hz) - self.gdc

    def biquad(self):
        """The biquad fitted from 30 to 120 Hz (notch.acfit)."""
        return acfit.fit(self.f, self.h)

    def minimum(self):
        """Frequency (Hz) and gain (dB) of the |H| minimum between 30 and 120 Hz."""
        band = (self.f >= 30) & (self.f <= 120)
        return acfit.minimum(self.f[band], self.h[band])


# The simulator's temperature as a node voltage: temper is the circuit temperature in C.
PROBE = "btemp tk 0 v=temper\nrtk tk 0 1\n"


def response(setting, code, name, vin_dc=0.0):
    """Run the IP at `code` with vin's DC at vcm + vin_dc (V): an operating point (read back: supply,
    temperature, PTAT current), the DC gain, then AC from 10 to 250 Hz in 0.12 Hz steps."""
    vin = f"dc {{vcm{vin_dc:+.6g}}} ac 1"
    control = PROBE + start(setting.vdd, code, "v(out) v(vdd) v(tk)")
    control += "op\nlet vdd_v = v(vdd)\nlet temp_c = v(tk)\nlet iptat_na = 1e9 * @iref[dc]\nprint vdd_v temp_c iptat_na\n"
    control += "ac dec 4 0.001 0.01\nlet gdc = vdb(out)[0]\nprint gdc\n"
    control += f"ac lin 2001 10 250\nwrdata {name}.txt v(out)\n.endc"
    values = run(setting, name, vin, control)
    for key in ("vdd_v", "temp_c", "iptat_na", "gdc"):
        if key not in values:
            raise RuntimeError(f"{name}: the run printed no {key}")
    f, h = read_ac(setting.folder / f"{name}.txt")
    return Response(f, h, values["gdc"], values["vdd_v"], values["temp_c"], 1e-9 * values["iptat_na"])
