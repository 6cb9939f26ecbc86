* A deck that calls two of the core's blocks one by one (a case for
* tests/test_decks.py, written here): xsense and xquench must be found, the
* core call and the comment line must not.
* xrecharge mr pg ng 0 anode VDD 0 recharge
.include ../../cells/core.spice
vdd VDD 0 1.8
xsense anode sense VDD 0 sense
xquench sense mr ng 0 pg anode
+ VDD 0 quench
xcore anode2 sense2 mr ng2 0 VDD 0 core
.end
