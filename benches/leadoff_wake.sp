fantrace lead-off bench, waking with a lead off
.include ../ip/fantrace.spice
.include electrode.spice

* SUPPLY, LOEN WITH IT
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vloen loen 0 pwl(0 0 10u {vdd})

* ENABLE
* From the chip's core through 1 kOhm: held low through the ramp, high from 1 ms
Ven endrive 0 pwl(0 0 1m 0 1.00001m {vdd})
Ren endrive en 1k

* ELECTRODES
* INP's lead is off from the start. INN's is on.
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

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
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 en loen loffp loffn fantrace

.control
set num_threads=1
save v(vdd) v(inp) v(loffp) v(loffn) v(xdut.vbp) v(xdut.vbn)
tran 10u 12m 0 10u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* DETECTION AFTER THE WAKE-UP
* From EN rising to INP's flag rising. Both flags stay low while EN is low, and INN's
* stays low throughout.
let index = vector(length(time))
let half = v(vdd)[last] / 2
let parked_flags = vecmax((time lt 1e-3) * (v(loffp) + v(loffn)))
let other_flag = vecmax(v(loffn))
if parked_flags > half or other_flag > half
  echo a flag rose while EN was low or on the lead that is on
  quit 1
end
let raised = (time ge 1e-3) * (v(loffp) gt half)
if vecmax(raised) < 1
  echo the flag did not rise
  quit 1
end
let wake_detect = (time[vecmin(index + 1e9 * (1 - raised))] - 1e-3) * 1e3
let parked = v(inp)[vecmax((time lt 1e-3) * index)]
echo "parked_input_v = $&parked"
echo "wake_detect_ms = $&wake_detect"
quit 0
.endc

.end
