* The bench SPAD on its cathode supply: vcath = vbd(T) + vex comes from the
* corner's params. The SPAD itself (device, junction capacitance, ammeter
* vspad) is in spad_device.inc beside this file. Nodes: cath, anode, ph
* (photon pin, driven by the deck).
vcath cath 0 {vcath}
.include spad_device.inc
