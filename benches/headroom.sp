fantrace tail headroom bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ELECTRODES
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body {eoffset}
Xelectrode_inp cellp inp electrode

Vcell_inn celln body 0
Xelectrode_inn celln inn electrode

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 vdd 0 loffp loffn fantrace

* TAIL SOURCE COPIES
* Copies of M7 biased from nets, because the op amp's own devices lose their names once it is extracted.
Evbp vbp_copy 0 xdut.vbp 0 1
Etail_a1 tail_a1 0 xdut.xa1.tail 0 1
Etail_a2 tail_a2 0 xdut.xa2.tail 0 1
Etail_a3 tail_a3 0 xdut.xa3.tail 0 1
XM7_a1 tail_a1 vbp_copy vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM7_a2 tail_a2 vbp_copy vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM7_a3 tail_a3 vbp_copy vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

.control
set num_threads=1
save v(vdd) v(xdut.vbp) v(xdut.vbn)
save @m.xm7_a1.msky130_fd_pr__pfet_01v8[vds] @m.xm7_a1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm7_a2.msky130_fd_pr__pfet_01v8[vds] @m.xm7_a2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm7_a3.msky130_fd_pr__pfet_01v8[vds] @m.xm7_a3.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.5u 300u 0 0.5u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* TAIL MARGIN
* ngspice gives a pfet's vds and vdsat type-normalised (positive), so magnitudes keep either sign safe.
let margin_a1 = abs(@m.xm7_a1.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xm7_a1.msky130_fd_pr__pfet_01v8[vdsat][last])
let margin_a2 = abs(@m.xm7_a2.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xm7_a2.msky130_fd_pr__pfet_01v8[vdsat][last])
let margin_a3 = abs(@m.xm7_a3.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xm7_a3.msky130_fd_pr__pfet_01v8[vdsat][last])
let least = margin_a1
if margin_a2 < least
  let least = margin_a2
end
if margin_a3 < least
  let least = margin_a3
end
let least_mv = least * 1e3
echo "tail_margin_mv = $&least_mv"
quit 0
.endc

.end
