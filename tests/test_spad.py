"""Tests of the bench SPAD (models/spad.va) in ngspice, through its OSDI.

Every figure comes from a raw file that ngspice wrote, read with meas.rawfile.
The SPAD current is the current into the anode source Van (c -> a through the
SPAD, then into Van's + terminal), so i(van) > 0 while it conducts.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from meas.rawfile import read_raw, read_tran
from meas.waves import first_crossing

# Bench SPAD, as locked in every corner's params.
VN, RBRK, ILATCH, IS_SPAD = 0.1, 2000.0, 100e-6, 80e-12
VEX = 1.2
MODEL = (".model {name} spad vbd0=12.0 tc_vbd=8.455e-4 rbrk=2000 vn=0.1 "
         "ilatch={ilatch} is_spad=80p cj=150f ca=50f cc=300f")

# temperature (C) -> breakdown (locked vbd) and cathode supply (locked vcath)
TEMPS = {-20: (11.5434, 12.7434), 25: (12.0, 13.2), 85: (12.6088, 13.8088)}


def ibreak(vex_d: float) -> float:
    """Latched avalanche current of the Mita I-V (without is_spad)."""
    return (VN / RBRK) * math.log1p(math.exp(vex_d / VN))


def vex_of(i: float) -> float:
    """Excess that gives avalanche current i (inverse of ibreak)."""
    return VN * math.log(math.expm1(i * RBRK / VN))


# The avalanche dies where ibreak = ilatch: 0.185 V excess.
VEX_LATCH = vex_of(ILATCH)


def model(name="spadmod", ilatch=ILATCH) -> str:
    return MODEL.format(name=name, ilatch=ilatch)


def photon(t0: float, width: float = 100e-12, edge: float = 1e-12) -> str:
    """PWL body of a 1 V photon pulse starting at t0."""
    return f"PWL(0 0 {t0:.6g} 0 {t0 + edge:.6g} 1 {t0 + width:.6g} 1 {t0 + width + edge:.6g} 0)"


def test_latch_point_value():
    assert VEX_LATCH == pytest.approx(0.1855, abs=1e-3)


# 1. Breakdown -------------------------------------------------------------

@pytest.mark.parametrize("temp", sorted(TEMPS))
def test_breakdown_tracks_temperature(temp, tmp_path, ngspice, spad_osdi):
    """Breakdown found from the latched I-V of a .dc sweep, two ways:

    (a) the zero-current intercept of the straight avalanche line (least
        squares over 0.3..1.5 mA, where ln(1+exp(x)) = x within 40 uV);
    (b) the reverse voltage where the avalanche term is (vn/rbrk) ln 2, i.e.
        vex_d = 0, on a SPAD with ilatch = 1 nA so that it stays latched there.
    The photon pin is held at 1 V, so the SPAD is latched wherever it can be.
    """
    vbd = TEMPS[temp][0]
    deck = f"""breakdown at {temp} C
{model()}
{model("spadlow", 1e-9)}
.temp {temp}
Vcath c 0 12
Van a 0 0
Van2 a2 0 0
Vph ph 0 1
N1 c a ph spadmod
N2 c a2 ph spadlow
.control
dc vcath 10 15 2m
write bd.raw v(c) i(van) i(van2)
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    p = read_raw(tmp_path / "bd.raw")
    v, i1, i2 = p["v(c)"], p["i(van)"], p["i(van2)"]
    assert v.size >= 2500 and v[0] == pytest.approx(10) and v[-1] > 14.99
    # (a) intercept of the avalanche line
    sel = (i1 > 0.3e-3) & (i1 < 1.5e-3)
    assert sel.sum() > 100
    slope, icpt = np.polyfit(v[sel], i1[sel], 1)
    v_intercept = -icpt / slope
    assert slope == pytest.approx(1 / RBRK, rel=1e-3)
    assert v_intercept == pytest.approx(vbd, abs=10e-3)
    # (b) vex_d = 0: I = is_spad + (vn/rbrk) ln 2 on the monotonic latched curve
    target = IS_SPAD + (VN / RBRK) * math.log(2.0)
    assert np.all(np.diff(i2) >= 0)
    v_zero = float(np.interp(target, i2, v))
    assert v_zero == pytest.approx(vbd, abs=10e-3)
    # below breakdown the latched current is tiny, well above it linear
    assert i2[0] < 1e-9


# 2. A photon latches it ---------------------------------------------------

@pytest.mark.parametrize("temp", sorted(TEMPS))
def test_photon_latches(temp, tmp_path, ngspice, spad_osdi):
    vbd, vcath = TEMPS[temp]
    t_ph = 5e-9
    deck = f"""photon latches at {temp} C
{model()}
.temp {temp}
Vcath c 0 {vcath}
Van a 0 0
Vph ph 0 {photon(t_ph)}
N1 c a ph spadmod
.control
tran 10p 60n
write latch.raw v(ph) i(van)
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    t, w = read_tran(tmp_path / "latch.raw")
    i = w["i(van)"]
    i_on = IS_SPAD + ibreak(vcath - vbd)
    assert i_on == pytest.approx(0.6e-3, rel=1e-3)
    # unlatched at the operating point and until the photon
    assert i[0] == pytest.approx(IS_SPAD, rel=0.01)
    assert np.max(np.abs(i[t < t_ph])) < 1e-9
    # onset (current through ilatch) within 50 ps of the photon
    t_on = first_crossing(t, i, ILATCH, "rise")
    assert t_ph < t_on < t_ph + 50e-12
    # avalanche current, held for 50 ns after the pulse ends (5.1 ns)
    win = (t >= t_ph + 0.2e-9) & (t <= t_ph + 0.1e-9 + 50e-9)
    assert win.sum() > 10
    assert np.all(np.abs(i[win] / i_on - 1) < 0.01)


def test_latched_at_t0_and_no_drift(tmp_path, ngspice, spad_osdi):
    """A photon pin held at 1 V at t = 0 latches the SPAD at the operating
    point; a pulse starting at t = 0 latches it within 50 ps; an armed SPAD
    with no photon stays off. All three hold for 10 us."""
    vbd, vcath = TEMPS[25]
    deck = f"""latched at t = 0, hold
{model()}
.temp 25
Vcath c 0 {vcath}
Van1 a1 0 0
Van2 a2 0 0
Van3 a3 0 0
Vph1 ph1 0 PWL(0 1 100p 1 101p 0)
Vph2 ph2 0 {photon(0.0)}
Vph3 ph3 0 0
N1 c a1 ph1 spadmod
N2 c a2 ph2 spadmod
N3 c a3 ph3 spadmod
.control
tran 1n 10u
write hold.raw i(van1) i(van2) i(van3)
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    t, w = read_tran(tmp_path / "hold.raw")
    i_on = IS_SPAD + ibreak(vcath - vbd)
    i1, i2, i3 = w["i(van1)"], w["i(van2)"], w["i(van3)"]
    assert i1[0] == pytest.approx(i_on, rel=1e-3)           # latched at the OP
    assert np.all(np.abs(i1 / i_on - 1) < 1e-3)
    assert first_crossing(t, i2, ILATCH, "rise") < 50e-12    # latched at t = 0+
    late = t > 1e-9
    assert np.all(np.abs(i2[late] / i_on - 1) < 1e-3)
    assert np.max(np.abs(i3)) < 1e-9                         # armed, never fires
    assert t[-1] == pytest.approx(10e-6)


# 3. It unlatches below ilatch -------------------------------------------------

@pytest.mark.parametrize("temp", sorted(TEMPS))
def test_unlatches_below_ilatch(temp, tmp_path, ngspice, spad_osdi):
    """Latch, then ramp the anode up slowly (1.2 V in 1 us): the avalanche
    stops where the excess is 0.185 V; the anode comes back to 0 V and the SPAD
    stays off. A second SPAD gets an anode step to 1.1 V (excess 0.1 V)."""
    vbd, vcath = TEMPS[temp]
    deck = f"""unlatch at {temp} C
{model()}
.temp {temp}
Vcath c 0 {vcath}
Van a 0 PWL(0 0 10n 0 1010n 1.2 1100n 1.2 1110n 0)
Van2 a2 0 PWL(0 0 20n 0 20.01n 1.1 40n 1.1 40.01n 0)
Vph ph 0 {photon(5e-9)}
N1 c a ph spadmod
N2 c a2 ph spadmod
.control
tran 100p 1300n
write unlatch.raw v(a) i(van) v(a2) i(van2)
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    t, w = read_tran(tmp_path / "unlatch.raw")
    i, va = w["i(van)"], w["v(a)"]
    i_on = IS_SPAD + ibreak(vcath - vbd)
    k = np.searchsorted(t, 9e-9)
    assert i[k] == pytest.approx(i_on, rel=0.01)
    # where it stops: the current falls through ilatch / 2
    t_off = first_crossing(t, i, ILATCH / 2, "fall", after=10e-9)
    va_off = float(np.interp(t_off, t, va))
    assert vcath - va_off - vbd == pytest.approx(VEX_LATCH, abs=5e-3)
    # just before, the current was near ilatch (not quenched early)
    i_before = float(np.interp(t_off - 5e-9, t, i))
    assert ILATCH < i_before < 1.1 * ILATCH
    # off, and still off after the anode is back at 0 V (no photon). While the
    # anode ramps, Van also carries the displacement current of cj and ca,
    # -(cj + ca) dVa/dt = -0.24 uA: take it out.
    i_disp = -(150e-15 + 50e-15) * np.gradient(va, t)
    off = ((t > t_off + 10e-9) & (t < 1009e-9)) | ((t > 1011e-9) & (t < 1099e-9)) | (t > 1130e-9)
    assert np.max(np.abs(i[off] - i_disp[off])) < 1e-9
    assert np.max(np.abs(i[t > 1130e-9])) < 1e-9
    assert va[-1] == pytest.approx(0.0, abs=1e-9)
    # the step: off within 50 ps of the step, off again at 0 V. (After each
    # corner of a source driving the SPAD's capacitors, the trapezoidal rule
    # rings in Van's current for a few ns; the windows leave that out.)
    i2 = w["i(van2)"]
    assert float(np.interp(19e-9, t, i2)) == pytest.approx(i_on, rel=0.01)
    assert float(np.interp(20.01e-9 + 50e-12, t, i2)) < 0.05 * ILATCH
    assert np.max(np.abs(i2[(t > 25e-9) & (t < 39.9e-9)])) < 1e-9
    assert np.max(np.abs(i2[t > 45e-9])) < 1e-9


# 4. The excess at the armed anode is vex ----------------------------------

@pytest.mark.parametrize("temp", sorted(TEMPS))
def test_excess_at_armed_anode(temp, tmp_path, ngspice, spad_osdi):
    """Anode at 0 V, cathode at the corner's vcath = vbd(T) + 1.2 V, SPAD
    latched (photon pin held at 1 V): the current is the latched I-V at
    1.2 V excess within 1 %, and the excess it implies is 1.2 V within 1 mV."""
    vbd, vcath = TEMPS[temp]
    deck = f"""excess at {temp} C
{model()}
.temp {temp}
Vcath c 0 {vcath}
Van a 0 0
Vph ph 0 1
N1 c a ph spadmod
.control
tran 10p 2n
write vex.raw i(van)
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    t, w = read_tran(tmp_path / "vex.raw")
    i = float(w["i(van)"][-1])
    assert i == pytest.approx((VN / RBRK) * math.log1p(math.exp(VEX / VN)), rel=0.01)
    assert vex_of(i - IS_SPAD) == pytest.approx(VEX, abs=1e-3)


# 5. A photon below the latch point does not latch -------------------------

@pytest.mark.parametrize("temp", sorted(TEMPS))
def test_photon_below_latch_point(temp, tmp_path, ngspice, spad_osdi):
    """Photons at excess -0.5, 0.10 and 0.17 V (below 0.185 V) leave the SPAD
    off; the same photon at 0.20 V (above) latches it at ~0.106 mA."""
    vbd, _ = TEMPS[temp]
    vexs = [-0.5, 0.10, 0.17, 0.20]
    lines = []
    for k, vx in enumerate(vexs):
        lines.append(f"Vc{k} c{k} 0 {vbd + vx:.6f}\nVan{k} a{k} 0 0\nN{k} c{k} a{k} ph spadmod")
    deck = f"""photon below latch point at {temp} C
{model()}
.temp {temp}
Vph ph 0 {photon(5e-9)}
{chr(10).join(lines)}
.control
tran 10p 30n
write below.raw {' '.join(f'i(van{k})' for k in range(len(vexs)))}
.endc
.end
"""
    ngspice(tmp_path, deck, spad_osdi)
    t, w = read_tran(tmp_path / "below.raw")
    after = t > 5.2e-9
    for k, vx in enumerate(vexs):
        i = w[f"i(van{k})"]
        if vx < VEX_LATCH:
            assert np.max(np.abs(i)) < 1e-9, f"latched at excess {vx}"
        else:
            i_on = IS_SPAD + ibreak(vx)
            assert np.all(np.abs(i[after] / i_on - 1) < 0.01), f"not latched at excess {vx}"
