# mk/datasheet.mk: the datasheet's SPAD sweep (docs/datasheet.md, "Which SPADs").
#
#   make spadsweep   the drawn core (extracted) on the bench SPAD, its series
#                    resistance rbrk swept from 0.5 to 5.65 kohm and its
#                    junction capacitance cj from 50 fF to 1 pF, one at a
#                    time, in both threshold modes (hr low, hr high: --at
#                    hrv=1), at all five corners (signoff sim, bench spadcurve: the deck
#                    of spadsweep); the figures go to build/spadsweep/sweep.csv
#                    and the plots docs/spadsweep.png and
#                    docs/quench_recharge.png (docs/plot_spadsweep.py).
#                    About 5 core-minutes.
#
# Finer steps than the rows of signoff/channel.toml that CI runs on the same
# bench (spad_rbrk_hr, spad_cj_hr, spad_cj); its figures in the datasheet name
# the commit they were made at.

SWEEP_CORNERS := tt ss_cold ss_hot ff_hot sf_cold
SWEEP_RBRK    := 500,1000,2000,3000,3500,3750,4000,4250,4500,4750,5000,5650
SWEEP_CJ      := 50e-15,100e-15,150e-15,200e-15,300e-15,400e-15,500e-15,600e-15,750e-15,900e-15,1000e-15

.PHONY: spadsweep
spadsweep: spad layout
	@mkdir -p build/spadsweep
	for c in $(SWEEP_CORNERS); do \
	  signoff sim signoff/channel.toml spadcurve --corner $$c --at rbrk=$(SWEEP_RBRK) -j 3 --out build/spadsweep/rbrk_$$c > build/spadsweep/rbrk_$$c.log || exit 1; \
	  signoff sim signoff/channel.toml spadcurve --corner $$c --at cj=$(SWEEP_CJ) -j 3 --out build/spadsweep/cj_$$c > build/spadsweep/cj_$$c.log || exit 1; \
	  signoff sim signoff/channel.toml spadcurve --corner $$c --at hrv=1 --at rbrk=$(SWEEP_RBRK) -j 3 --out build/spadsweep/rbrk_hr_$$c > build/spadsweep/rbrk_hr_$$c.log || exit 1; \
	  signoff sim signoff/channel.toml spadcurve --corner $$c --at hrv=1 --at cj=$(SWEEP_CJ) -j 3 --out build/spadsweep/cj_hr_$$c > build/spadsweep/cj_hr_$$c.log || exit 1; \
	done
	$(PYTHON) docs/plot_spadsweep.py build/spadsweep
