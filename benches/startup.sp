fantrace bias start-up bench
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
save v(vdd) v(xdut.vbp) v(xdut.vbn) v(xdut.vcn) v(xdut.vbt) v(loffp) v(loffn)
tran 50n 120u 0 50n

* FLAGS THROUGH THE RAMP AND AFTER IT
let flag_peak = vecmax(v(loffp))
if vecmax(v(loffn)) > flag_peak
  let flag_peak = vecmax(v(loffn))
end
let ramped = time ge 10e-6
let flag_after = vecmax(ramped * v(loffp))
if vecmax(ramped * v(loffn)) > flag_after
  let flag_after = vecmax(ramped * v(loffn))
end
echo "flag_peak_v = $&flag_peak"
echo "flag_after_ramp_v = $&flag_after"

* BIAS CHECK
* A bias that is off or still moving at the end has not settled within the window, so
* the window length stands as its settling time. That fails the row rather than voiding it.
let last = length(time) - 1
let window_us = time[last] * 1e6
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
let level_vcn = v(xdut.vcn)[last]
let level_vbt = v(xdut.vbt)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3 or level_vcn < 0.3 or level_vbt < 0.2
  echo bias did not start within the window
  echo "bias_settle_us = $&window_us"
  quit 0
end

* SETTLING
* A line settles at the first sample after which it stays within 2% of its value at
* the end. A line that still moves by 0.5% over the last 40 us has not settled.
let index = vector(length(time))
let early = vecmax((time lt 80e-6) * index)
set unsettled = 0
foreach line vbp vbn vcn vbt
  let wave = v(xdut.$line)
  let final = wave[last]
  if abs(wave[early] - final) > 0.005 * abs(final)
    set unsettled = 1
  end
  let outside = (abs(wave - final) - 0.02 * abs(final)) gt 0
  let settle_us = time[vecmax(outside * index) + 1] * 1e6
  set settle_$line = "$&settle_us"
end

if $unsettled = 1
  echo a bias line did not settle within the window
  echo "bias_settle_us = $&window_us"
  quit 0
end

let slowest = $settle_vbp
if $settle_vbn > slowest
  let slowest = $settle_vbn
end
if $settle_vcn > slowest
  let slowest = $settle_vcn
end
if $settle_vbt > slowest
  let slowest = $settle_vbt
end

echo "settle_vbp_us = $settle_vbp"
echo "settle_vbn_us = $settle_vbn"
echo "settle_vcn_us = $settle_vcn"
echo "settle_vbt_us = $settle_vbt"
echo "bias_settle_us = $&slowest"
quit 0
.endc

.end
