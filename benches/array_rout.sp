Olistep array alone: output impedance at full scale, bias from a bench replica
.include spice/olistep_array.spice

* SUPPLIES
vbench vbench 0 {vdd}

* BIAS REPLICA
* Each line has its own 100 uA with the bench source's 1 Mohm and 2 pF. VBN is a diode of 13 unit
* fingers under 3 cascode units (30.8 uA a unit); VBC is a diode over 15 unit fingers on VBN, as in
* olistep_bias scaled to 100 uA.
ibn 0 vbn dc 100u
rbn vbn 0 1meg
cbn vbn 0 2p
xmnc vbn vbc xn 0 sg13_lv_nmos w=9u l=0.2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
xmn xn vbn 0 0 sg13_lv_nmos w=23.4u l=1.1u ng=13 as=4.716p ad=4.716p ps=30.44u pd=30.44u
ibc 0 vbc dc 100u
rbc vbc 0 1meg
cbc vbc 0 2p
xmb vbc vbc xr 0 sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt xr vbn 0 0 sg13_lv_nmos w=27u l=1.1u ng=15 as=5.4p ad=5.4p ps=34.8u pd=34.8u

* SWITCH GATES
vsel_p sel_p 0 dc {vdd}
vsel_n sel_n 0 dc 0
xbuf_p0 swp0 sel_p vbench 0 sg13g2_buf_1
xbuf_p1 swp1 sel_p vbench 0 sg13g2_buf_1
xbuf_p2 swp2 sel_p vbench 0 sg13g2_buf_1
xbuf_p3 swp3 sel_p vbench 0 sg13g2_buf_1
xbuf_p4 swp4 sel_p vbench 0 sg13g2_buf_1
xbuf_p5 swp5 sel_p vbench 0 sg13g2_buf_1
xbuf_p6 swp6 sel_p vbench 0 sg13g2_buf_1
xbuf_p7 swp7 sel_p vbench 0 sg13g2_buf_1
xbuf_p8 swp8 sel_p vbench 0 sg13g2_buf_1
xbuf_p9 swp9 sel_p vbench 0 sg13g2_buf_1
xbuf_p10 swp10 sel_p vbench 0 sg13g2_buf_1
xbuf_p11 swp11 sel_p vbench 0 sg13g2_buf_1
xbuf_p12 swp12 sel_p vbench 0 sg13g2_buf_1
xbuf_p13 swp13 sel_p vbench 0 sg13g2_buf_1
xbuf_p14 swp14 sel_p vbench 0 sg13g2_buf_1
xbuf_p15 swp15 sel_p vbench 0 sg13g2_buf_1
xbuf_p16 swp16 sel_p vbench 0 sg13g2_buf_1
xbuf_p17 swp17 sel_p vbench 0 sg13g2_buf_1
xbuf_p18 swp18 sel_p vbench 0 sg13g2_buf_1
xbuf_n0 swn0 sel_n vbench 0 sg13g2_buf_1
xbuf_n1 swn1 sel_n vbench 0 sg13g2_buf_1
xbuf_n2 swn2 sel_n vbench 0 sg13g2_buf_1
xbuf_n3 swn3 sel_n vbench 0 sg13g2_buf_1
xbuf_n4 swn4 sel_n vbench 0 sg13g2_buf_1
xbuf_n5 swn5 sel_n vbench 0 sg13g2_buf_1
xbuf_n6 swn6 sel_n vbench 0 sg13g2_buf_1
xbuf_n7 swn7 sel_n vbench 0 sg13g2_buf_1
xbuf_n8 swn8 sel_n vbench 0 sg13g2_buf_1
xbuf_n9 swn9 sel_n vbench 0 sg13g2_buf_1
xbuf_n10 swn10 sel_n vbench 0 sg13g2_buf_1
xbuf_n11 swn11 sel_n vbench 0 sg13g2_buf_1
xbuf_n12 swn12 sel_n vbench 0 sg13g2_buf_1
xbuf_n13 swn13 sel_n vbench 0 sg13g2_buf_1
xbuf_n14 swn14 sel_n vbench 0 sg13g2_buf_1
xbuf_n15 swn15 sel_n vbench 0 sg13g2_buf_1
xbuf_n16 swn16 sel_n vbench 0 sg13g2_buf_1
xbuf_n17 swn17 sel_n vbench 0 sg13g2_buf_1
xbuf_n18 swn18 sel_n vbench 0 sg13g2_buf_1

* OUTPUTS FORCED
* the side that carries full scale sits at its loaded level, VDDA less 8 mA into 25 ohm
vforce_p outp 0 dc {vdd - 0.2} ac 1
vforce_n outn 0 dc {vdd}

xdut outp outn swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 vbn vbc 0 olistep_array

.options klu

.control
set num_threads=1
save i(vforce_p) i(vforce_n) v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7) v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2) v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14) v(swn15) v(swn16) v(swn17) v(swn18)

* OUTP AT FULL SCALE
op
wrdata rout_p.dat v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7) v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2) v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14) v(swn15) v(swn16) v(swn17) v(swn18)
ac lin 1 1k 1k
let rout_p_kohm = 1e-3 / mag(i(vforce_p))
print rout_p_kohm
set rout_p = $&rout_p_kohm

* OUTN AT FULL SCALE
alter vsel_p dc = 0
alter vsel_n dc = $&vsupply
alter vforce_p dc = $&vsupply
alter @vforce_p[acmag] = 0
alter vforce_n dc = $&vlow
alter @vforce_n[acmag] = 1
op
wrdata rout_n.dat v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7) v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2) v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14) v(swn15) v(swn16) v(swn17) v(swn18)
ac lin 1 1k 1k
let rout_n_kohm = 1e-3 / mag(i(vforce_n))
print rout_n_kohm

let rout_p_kohm = $rout_p
let rout_min_kohm = (rout_p_kohm + rout_n_kohm - abs(rout_p_kohm - rout_n_kohm)) / 2
print rout_min_kohm
.endc
.csparam vsupply={vdd}
.csparam vlow={vdd - 0.2}
.end
