fantrace wake-up bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0
.param parked=200u
.param ramp_enabled=1
.csparam rise={100u + parked}
.csparam stop={500u + parked}

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* ENABLE
* From the chip's core through 1 kOhm: with the supply (or held low through the ramp
* with ramp_enabled=0), then low from 100 us for parked
Ven endrive 0 pwl(0 0 10u {vdd * ramp_enabled} 100u {vdd * ramp_enabled} 100.01u 0 {100u + parked} 0 {100.01u + parked} {vdd})
Ren endrive en 1k

* ELECTRODES, INPUTS SHORTED AT THE BODY
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body 0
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
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 en 0 loffp loffn fantrace

.control
set num_threads=1
save v(vdd) v(en) v(out) v(ref) v(xdut.vbp) v(xdut.vbn) v(xdut.vcn) v(xdut.vbt)
tran 0.1u $&stop 0 0.2u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
let level_vcn = v(xdut.vcn)[last]
let level_vbt = v(xdut.vbt)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vcn < 0.3 or level_vbt < 0.2
  echo bias did not restart
  quit 1
end

* WAKE-UP
* From EN's rising edge to the last exit of OUT - REF from a 1.5 mV band about its
* value at the end. OUT rests near REF while parked, so the first entry into the band
* would read early. An output that still moves by 0.15 mV over the last 100 us has
* not settled, and the window length stands as its wake-up time.
let index = vector(length(time))
let out = v(out) - v(ref)
let final = out[last]
let early = vecmax((time lt time[last] - 100e-6) * index)
let window_us = (time[last] - rise) * 1e6
if abs(out[early] - final) > 0.15e-3
  echo output still moving at the end
  echo "wake_us = $&window_us"
  quit 0
end
let output_mv = out * 1e3
let enable = v(en)
set wr_singlescale
set wr_vecnames
wrdata wake.dat enable output_mv

let outside = (time ge rise) * ((abs(out - final) - 1.5e-3) gt 0)
let wake_us = (time[vecmax(outside * index) + 1] - rise) * 1e6
let parked_mv = abs(out[vecmax((time lt rise) * index)]) * 1e3
echo "parked_out_mv = $&parked_mv"
echo "wake_us = $&wake_us"
quit 0
.endc

.end
