fantrace lead-off offset bench
.include ../ip/fantrace.spice
.include electrode.spice

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* LOEN
* Low until 15 ms, once the charge that the op amps' start puts on the electrodes has
* gone, then high
Vloen loen 0 pwl(0 0 15m 0 15.001m {vdd})

* ELECTRODES
* INP's lead carries 51 kOhm || 47 nF more than INN's.
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body 0
Xelectrode_inp cellp lead_inp electrode
Rlead_inp lead_inp inp 51k
Clead_inp lead_inp inp 47n

Vcell_inn celln body 0
Xelectrode_inn celln inn electrode

* PADS
Cpad_inp inp 0 10p
Cpad_inn inn 0 10p

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 vdd loen loffp loffn fantrace

.control
set num_threads=1
save v(vdd) v(out) v(ref) v(inp) v(inn) v(xdut.vbp) v(xdut.vbn)
tran 10u 31m 0 10u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* OFFSET STEP
* Input-referred means over 14 to 15 ms with LOEN low and 30 to 31 ms with it high, five
* time constants of the electrode and the imbalance after the step. The sources must
* show at the inputs, or the step would read zero.
let out = (v(out) - v(ref)) / 10
let before = (time ge 14e-3) * (time lt 15e-3)
let after = time ge 30e-3
let offset_low = mean(out * before) / mean(before)
let offset_high = mean(out * after) / mean(after)
let lift = (mean(v(inn) * after) / mean(after) - mean(v(inn) * before) / mean(before)) * 1e3
if lift < 1
  echo the lead-off sources do not reach the inputs
  quit 1
end
let step = abs(offset_high - offset_low) * 1e3
echo "input_lift_mv = $&lift"
echo "offset_step_mv = $&step"
quit 0
.endc

.end
