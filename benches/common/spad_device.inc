* The bench SPAD (models/spad.va, Mita I-V form) between its cathode node cath
* and the anode, without a cathode supply: benches/common/spad.inc puts it on
* the fixed supply vcath = vbd(T) + vex, and a deck that drives the cathode
* itself (benches/powerup.sp) includes this file alone. The junction
* capacitance cj is drawn here, outside the model (the model's own cj set to
* 0), so that the current through vspad is the SPAD's conduction current
* alone: onset is that current rising through ilatch, with no displacement
* current from the moving anode. Nodes: cath, anode, ph (photon pin, driven
* by the deck).
vspad cath cs 0
nspad cs anode ph spad_bench
ccj cath anode {cj}
.model spad_bench spad vbd0={vbd0} tc_vbd={tc_vbd} rbrk={rbrk} vn={vn} ilatch={ilatch} is_spad={is_spad} cj=0 ca={ca} cc={cc}
