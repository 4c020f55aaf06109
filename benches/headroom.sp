fantrace tail headroom bench
.include ../ip/fantrace.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ELECTRODES
Vbody bodydrive 0 {vcm}
Rs_body bodydrive bodyskin 1k
Rp_body bodyskin body 620k
Cp_body bodyskin body 4.7n

Vcell_inp cellp body {eoffset}
Rs_inp cellp skinp 1k
Rp_inp skinp inp 620k
Cp_inp skinp inp 4.7n

Vcell_inn celln body 0
Rs_inn celln skinn 1k
Rp_inn skinn inn 620k
Cp_inn skinn inn 4.7n

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 fantrace

.control
set num_threads=1
save v(vdd) v(xdut.vbp) v(xdut.vbn)
save @m.xdut.xa1.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xa1.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xa2.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xa2.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xa3.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xa3.xm7.msky130_fd_pr__pfet_01v8[vdsat]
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
let margin_a1 = abs(@m.xdut.xa1.xm7.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xa1.xm7.msky130_fd_pr__pfet_01v8[vdsat][last])
let margin_a2 = abs(@m.xdut.xa2.xm7.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xa2.xm7.msky130_fd_pr__pfet_01v8[vdsat][last])
let margin_a3 = abs(@m.xdut.xa3.xm7.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xa3.xm7.msky130_fd_pr__pfet_01v8[vdsat][last])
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
