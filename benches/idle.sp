fantrace idle current bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0
.param lead_off=0

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* LEAD-OFF DETECTION
* LOEN static, on the supply ramp when lead_off=1
Vloen loen 0 pwl(0 0 10u {vdd * lead_off})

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
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 vdd loen loffp loffn fantrace

.control
set num_threads=1
save v(vdd) i(vsupply) v(xdut.vbp) v(xdut.vbn) v(xdut.vcn) v(xdut.vbt)
tran 0.1u 300u 0 0.1u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
let level_vcn = v(xdut.vcn)[last]
let level_vbt = v(xdut.vbt)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vcn < 0.3 or level_vbt < 0.2
  echo bias did not start
  quit 1
end

* SUPPLY CURRENT
* Means over 200 to 250 us and 250 to 300 us, well after start-up. They must agree
* within 1%, which shows that the macro has reached its steady state.
let supply = -i(vsupply)
let first_half = (time ge 200e-6) * (time lt 250e-6)
let second_half = time ge 250e-6
let idd_first = mean(supply * first_half) / mean(first_half)
let idd_second = mean(supply * second_half) / mean(second_half)
if abs(idd_second - idd_first) > 0.01 * idd_second
  echo supply current still moving
  quit 1
end
let idd = idd_second * 1e6
echo "idd_ua = $&idd"
quit 0
.endc

.end
