* SWITCH GATES
* the 38 switch-gate lines of olistep_source as xdut.xsource, SWP0 to SWP18 then SWN0 to SWN18
set gates = ( v(xdut.xsource.swp0) v(xdut.xsource.swp1) v(xdut.xsource.swp2) v(xdut.xsource.swp3) v(xdut.xsource.swp4) v(xdut.xsource.swp5) v(xdut.xsource.swp6) v(xdut.xsource.swp7) v(xdut.xsource.swp8) v(xdut.xsource.swp9) v(xdut.xsource.swp10) v(xdut.xsource.swp11) v(xdut.xsource.swp12) v(xdut.xsource.swp13) v(xdut.xsource.swp14) v(xdut.xsource.swp15) v(xdut.xsource.swp16) v(xdut.xsource.swp17) v(xdut.xsource.swp18) v(xdut.xsource.swn0) v(xdut.xsource.swn1) v(xdut.xsource.swn2) v(xdut.xsource.swn3) v(xdut.xsource.swn4) v(xdut.xsource.swn5) v(xdut.xsource.swn6) v(xdut.xsource.swn7) v(xdut.xsource.swn8) v(xdut.xsource.swn9) v(xdut.xsource.swn10) v(xdut.xsource.swn11) v(xdut.xsource.swn12) v(xdut.xsource.swn13) v(xdut.xsource.swn14) v(xdut.xsource.swn15) v(xdut.xsource.swn16) v(xdut.xsource.swn17) v(xdut.xsource.swn18) )
