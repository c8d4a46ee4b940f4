Olistep linearity, all 256 codes as DC operating points of olistep_steer
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/static_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vdda 0 olistep_steer

* KLU for the 256-point sweep; this deck runs no .noise
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xsource.swp0) v(xdut.xsource.swp1) v(xdut.xsource.swp2) v(xdut.xsource.swp3) v(xdut.xsource.swp4) v(xdut.xsource.swp5) v(xdut.xsource.swp6) v(xdut.xsource.swp7) v(xdut.xsource.swp8) v(xdut.xsource.swp9) v(xdut.xsource.swp10) v(xdut.xsource.swp11) v(xdut.xsource.swp12) v(xdut.xsource.swp13) v(xdut.xsource.swp14) v(xdut.xsource.swp15) v(xdut.xsource.swp16) v(xdut.xsource.swp17) v(xdut.xsource.swp18) v(xdut.xsource.swn0) v(xdut.xsource.swn1) v(xdut.xsource.swn2) v(xdut.xsource.swn3) v(xdut.xsource.swn4) v(xdut.xsource.swn5) v(xdut.xsource.swn6) v(xdut.xsource.swn7) v(xdut.xsource.swn8) v(xdut.xsource.swn9) v(xdut.xsource.swn10) v(xdut.xsource.swn11) v(xdut.xsource.swn12) v(xdut.xsource.swn13) v(xdut.xsource.swn14) v(xdut.xsource.swn15) v(xdut.xsource.swn16) v(xdut.xsource.swn17) v(xdut.xsource.swn18)
dc vcode 0 255 0.5
wrdata linearity.dat v(outp) v(outn) v(xdut.xsource.swp0) v(xdut.xsource.swp1) v(xdut.xsource.swp2) v(xdut.xsource.swp3) v(xdut.xsource.swp4) v(xdut.xsource.swp5) v(xdut.xsource.swp6) v(xdut.xsource.swp7) v(xdut.xsource.swp8) v(xdut.xsource.swp9) v(xdut.xsource.swp10) v(xdut.xsource.swp11) v(xdut.xsource.swp12) v(xdut.xsource.swp13) v(xdut.xsource.swp14) v(xdut.xsource.swp15) v(xdut.xsource.swp16) v(xdut.xsource.swp17) v(xdut.xsource.swp18) v(xdut.xsource.swn0) v(xdut.xsource.swn1) v(xdut.xsource.swn2) v(xdut.xsource.swn3) v(xdut.xsource.swn4) v(xdut.xsource.swn5) v(xdut.xsource.swn6) v(xdut.xsource.swn7) v(xdut.xsource.swn8) v(xdut.xsource.swn9) v(xdut.xsource.swn10) v(xdut.xsource.swn11) v(xdut.xsource.swn12) v(xdut.xsource.swn13) v(xdut.xsource.swn14) v(xdut.xsource.swn15) v(xdut.xsource.swn16) v(xdut.xsource.swn17) v(xdut.xsource.swn18)
.endc
.end
