* olistep retimer setup and hold, clock buffer and 19 retimers on the CK line

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdda=1.2
.param tdel=4n pol=0
.option reltol=1e-4 method=gear klu

.include build/netlist/olistep_clkbuf.spice
.include build/netlist/olistep_retimer.spice
.include build/netlist/olistep_swdrive.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vvddd vddd 0 {vdda}
vvdda vdda 0 {vdda}

* STIMULUS
* captures on CK rise after the CLK falls at 1.75 ns and 4.25 ns; D moves once, at tdel
vclkpwl clk_src 0 pwl(0 0 0.45n 0 0.55n {vdda} 1.7n {vdda} 1.8n 0 2.95n 0 3.05n {vdda} 4.2n {vdda} 4.3n 0)
vdpwl d_src 0 pwl(0 {pol*vdda} {tdel} {pol*vdda} {tdel+60p} {(1-pol)*vdda})
xbclk clk clk_src vddd 0 sg13g2_buf_4
xbd d d_src vddd 0 sg13g2_buf_1
xbdq dq 0 vddd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xclkbuf clk 0 ck vdda 0 olistep_clkbuf
xretimer d ck 0 q qb vdda 0 olistep_retimer
cq q 0 5f
cqb qb 0 5f
xswdrive q qb 0 swp swn vdda 0 olistep_swdrive

* CLOCK LOAD
xr1 dq ck 0 q1 qb1 vdda 0 olistep_retimer
xr2 dq ck 0 q2 qb2 vdda 0 olistep_retimer
xr3 dq ck 0 q3 qb3 vdda 0 olistep_retimer
xr4 dq ck 0 q4 qb4 vdda 0 olistep_retimer
xr5 dq ck 0 q5 qb5 vdda 0 olistep_retimer
xr6 dq ck 0 q6 qb6 vdda 0 olistep_retimer
xr7 dq ck 0 q7 qb7 vdda 0 olistep_retimer
xr8 dq ck 0 q8 qb8 vdda 0 olistep_retimer
xr9 dq ck 0 q9 qb9 vdda 0 olistep_retimer
xr10 dq ck 0 q10 qb10 vdda 0 olistep_retimer
xr11 dq ck 0 q11 qb11 vdda 0 olistep_retimer
xr12 dq ck 0 q12 qb12 vdda 0 olistep_retimer
xr13 dq ck 0 q13 qb13 vdda 0 olistep_retimer
xr14 dq ck 0 q14 qb14 vdda 0 olistep_retimer
xr15 dq ck 0 q15 qb15 vdda 0 olistep_retimer
xr16 dq ck 0 q16 qb16 vdda 0 olistep_retimer
xr17 dq ck 0 q17 qb17 vdda 0 olistep_retimer
xr18 dq ck 0 q18 qb18 vdda 0 olistep_retimer
cswp swp 0 200f
cswn swn 0 200f

.save v(d) v(ck) v(q) v(vdda)

.control
set num_threads=1
let vd = 0
let half = 0
let results = vector(2)

* CAPTURE BOUNDARY
* D moves once near the second capture; the last D time that is still captured gives the
* setup time (CK edge less D edge), and the hold time of the same edge is its negative
let search = 0
while search < 2
  alterparam pol = $&search
  let early = 3.5e-9
  let late = 4.7e-9
  let step = 0
  while step < 7
    let mid = (early + late)/2
    alterparam tdel = $&mid
    reset
    tran 5p 5.5n
    let vd = v(vdda)[length(v(vdda))-1]
    let half = vd/2
    let qend = v(q)[length(v(q))-1]
    let dstart = v(d)[0]
    if (qend > half) ne (dstart > half)
      let early = mid
    else
      let late = mid
    end
    let step = step + 1
  end
  alterparam tdel = $&early
  reset
  tran 5p 5.5n
  meas tran tck when v(ck)=$&half rise=2
  meas tran tdata when v(d)=$&half cross=1
  let results[search] = tck - tdata
  let search = search + 1
end
echo "setup of a rising D, setup of a falling D"
print results
.endc
.end
