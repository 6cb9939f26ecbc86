"""Figures of the SPAD sweep bench (benches/spadsweep.sp), for the datasheet.

Reads spadsweep.raw (the drawn core on the bench SPAD, mr from sources: an
arming pulse, a photon at 4 ns, a recharge pulse at 16 ns, a photon at 24 ns)
and prints:
  detected         1 if `sense` rose within 5 ns of the first onset
  quench_ns        onset to the anode at vex (only when detected)
  anode_peak_v     the anode's highest voltage before the recharge pulse
  charge_pc        SPAD charge from the first onset to the recharge pulse
  recharge_ns      mr at VDD/2 to the anode below 0.1 vex (only when it gets there)
  rearmed          1 if, just before the second photon, the anode is below
                   0.1 vex and `sense` is low
  second_detected  1 if `sense` rose again after the second photon
  serves           1 if all three above are 1 and quench_ns, recharge_ns meet
                   the specification's 3 ns and 2 ns
Onset is the SPAD current rising through ilatch (meas/channel.py). The
corner's vdd, vex and ilatch come from signoff's environment.
"""

from __future__ import annotations

import sys

import numpy as np

from meas import channel, rawfile, waves
from meas.report import figure

T_PH1, T_MR, T_PH2, T_END = 4e-9, 16e-9, 24e-9, 34e-9
QUENCH_MAX, RECHARGE_MAX = 3e-9, 2e-9


def measure(t, anode, sense, mr, ispad, corner: channel.Corner) -> dict:
    half = corner.vdd / 2
    onset = waves.first_crossing(t, ispad, corner.ilatch, "rise", after=T_PH1 - 0.5e-9)
    up = waves.first_crossing(t, sense, half, "rise", after=onset, default=None)
    detected = up is not None and up < onset + 5e-9
    out = {"detected": int(detected)}
    if detected:
        t_vex = waves.first_crossing(t, anode, corner.vex, "rise", after=onset, default=None)
        out["quench_ns"] = (t_vex - onset) if t_vex is not None else None
    before = (t >= onset) & (t < T_MR)
    out["anode_peak_v"] = float(np.max(anode[before]))
    out["charge_pc"] = float(np.trapezoid(ispad[before], t[before]))
    t_mr = waves.first_crossing(t, mr, half, "rise", after=T_MR - 0.5e-9)
    t_arm = waves.first_crossing(t, anode, 0.1 * corner.vex, "fall", after=t_mr, default=None)
    if t_arm is not None and t_arm < T_PH2:
        out["recharge_ns"] = t_arm - t_mr
    t_check = T_PH2 - 0.1e-9
    rearmed = (waves.value_at(t, anode, t_check) < 0.1 * corner.vex
               and waves.value_at(t, sense, t_check) < half)
    out["rearmed"] = int(rearmed)
    again = waves.first_crossing(t, sense, half, "rise", after=T_PH2, default=None)
    out["second_detected"] = int(again is not None)
    serves = (detected and rearmed and again is not None
              and out.get("quench_ns") is not None and out["quench_ns"] <= QUENCH_MAX
              and out.get("recharge_ns") is not None and out["recharge_ns"] <= RECHARGE_MAX)
    out["serves"] = int(serves)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meas.spadsweep spadsweep.raw", file=sys.stderr)
        return 2
    corner = channel.Corner.from_environment()
    plot = rawfile.read_from_run(argv[0])
    t = plot.time
    if t[-1] < T_END * 0.999:
        raise channel.ChannelError(f"the run ends at {t[-1]:.4g} s, before {T_END:.4g} s")
    out = measure(t, plot["v(anode)"], plot["v(sense)"], plot["v(mr)"],
                  plot["i(vspad)"], corner)
    # values are SI; figure() prints them in these units
    units = {"quench_ns": "ns", "recharge_ns": "ns", "anode_peak_v": "V", "charge_pc": "pC"}
    for name, value in out.items():
        if value is not None:
            figure(name, value, units.get(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
