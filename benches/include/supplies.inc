* SUPPLIES
* bench logic has its own supply so that its current stays out of VDDA
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* 100 uA sunk into IREF, with the bench source's own 1 Mohm and 2 pF beside it
iref 0 iref dc 100u
rref iref 0 1meg
cref iref 0 2p
