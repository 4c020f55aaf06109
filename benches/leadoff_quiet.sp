fantrace lead-off quiet bench
.include ../ip/fantrace.spice
.include electrode.spice

* SUPPLY, LOEN WITH IT
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vloen loen 0 pwl(0 0 10u {vdd})

* ELECTRODES
* 0.4 V peak of 50 Hz on the body and +50 mV on INP's electrode, the highest that an
* input with its electrode on reaches
Vbody bodydrive 0 sin({vcm} 0.4 50)
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body 0.05
Xelectrode_inp cellp inp electrode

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
save v(vdd) v(inp) v(inn) v(loffp) v(loffn) v(xdut.vbp) v(xdut.vbn)
tran 20u 25m 0 20u

* BIAS CHECK
* At the end, where the body is back at its mean
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* FLAGS
* From the end of the supply ramp, over a period and a quarter of the mains
let running = time ge 20e-6
let flag_peak = vecmax(running * v(loffp))
if vecmax(running * v(loffn)) > flag_peak
  let flag_peak = vecmax(running * v(loffn))
end
let input_peak = vecmax(v(inp))
echo "input_peak_v = $&input_peak"
echo "flag_peak_v = $&flag_peak"
quit 0
.endc

.end
