fantrace power-down current bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0
.param lead_off=0

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ENABLE
* From the chip's core through 1 kOhm: high with the supply, low from 100 us
Ven endrive 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
Ren endrive en 1k

* LEAD-OFF DETECTION
* LOEN static, on the supply ramp when lead_off=1
Vloen loen 0 pwl(0 0 10u {vdd * lead_off})

* ELECTRODES
* Zero-volt probes at the pins carry the input currents.
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body {eoffset}
Xelectrode_inp cellp lead_inp electrode
Vprobe_inp lead_inp inp 0

Vcell_inn celln body 0
Xelectrode_inn celln lead_inn electrode
Vprobe_inn lead_inn inn 0

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 en loen loffp loffn fantrace

.control
set num_threads=1
* Trapezoidal steps ring on the floating nodes of the parked macro by tens of nA
option method=gear
save v(vdd) i(vsupply) i(vprobe_inp) i(vprobe_inn) i(vref) v(out) v(ref) v(loffp) v(loffn) v(xdut.vbp) v(xdut.vbn) v(xdut.vcn) v(xdut.vbt)
tran 0.1u 1m 0 1u

* BIAS CHECK, EN HIGH
let index = vector(length(time))
let running = vecmax((time lt 95e-6) * index)
let headroom_vbp = v(vdd)[running] - v(xdut.vbp)[running]
let level_vbn = v(xdut.vbn)[running]
let level_vcn = v(xdut.vcn)[running]
let level_vbt = v(xdut.vbt)[running]
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vcn < 0.3 or level_vbt < 0.2
  echo bias did not start
  quit 1
end

* LINES PARKED, EN LOW
let last = length(time) - 1
let park_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let park_lines = vecmax(abs(v(xdut.vbn)[last]) + abs(v(xdut.vcn)[last]) + abs(v(xdut.vbt)[last]))
if park_vbp > 0.01 or park_lines > 0.01
  echo a bias line is not parked
  quit 1
end

* INPUT CURRENTS
* Means over 60 to 95 us with EN high and over the last 200 us with EN low
let window_on = (time ge 60e-6) * (time lt 95e-6)
let window_off = time ge 800e-6
let inp_on = abs(mean(i(vprobe_inp) * window_on) / mean(window_on)) * 1e9
let inn_on = abs(mean(i(vprobe_inn) * window_on) / mean(window_on)) * 1e9
let inp_off = abs(mean(i(vprobe_inp) * window_off) / mean(window_off)) * 1e9
let inn_off = abs(mean(i(vprobe_inn) * window_off) / mean(window_off)) * 1e9
let iin_on = max(inp_on, inn_on)
let iin_off = max(inp_off, inn_off)
echo "iin_on_na = $&iin_on"
echo "iin_off_na = $&iin_off"

* SUPPLY AND REFERENCE CURRENTS, EN LOW
* The floating nodes of the parked op amps drift back from below VSS for milliseconds,
* so the two halves of the last 200 us must agree within 5% or within 5 nA.
let supply = -i(vsupply)
let first_half = (time ge 800e-6) * (time lt 900e-6)
let second_half = time ge 900e-6
let idd_first = mean(supply * first_half) / mean(first_half)
let idd_second = mean(supply * second_half) / mean(second_half)

if abs(idd_second - idd_first) > max(0.05 * abs(idd_second), 5e-9)
  echo supply current still moving
  quit 1
end
let idd_off = idd_second * 1e6
let iref_off = abs(mean(i(vref) * window_off) / mean(window_off)) * 1e9
let out_off = (v(out)[last] - v(ref)[last]) * 1e3
let flags_off = vecmax(window_off * (v(loffp) + v(loffn)))
echo "flags_off_v = $&flags_off"
echo "idd_off_ua = $&idd_off"
echo "iref_off_na = $&iref_off"
echo "out_off_mv = $&out_off"
quit 0
.endc

.end
