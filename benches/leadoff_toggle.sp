fantrace lead-off enable bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0.05

* SUPPLY
Vsupply vdd 0 pwl(0 0 10u {vdd})

* LOEN
* High from 30 to 50 ms while the macro records, once the charge that the op amps' start
* puts on the electrodes has gone
Vloen loen 0 pwl(0 0 30m 0 30.001m {vdd} 50m {vdd} 50.001m 0)

* ELECTRODES
* INP's lead carries 51 kOhm || 47 nF more than INN's.
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body {eoffset}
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
save v(vdd) v(out) v(ref) v(loffp) v(loffn) v(xdut.vbp) v(xdut.vbn)
tran 10u 70m 0 10u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* FLAGS
let half = v(vdd)[last] / 2
let running = time ge 20e-6
let flag_peak = vecmax(running * v(loffp))
if vecmax(running * v(loffn)) > flag_peak
  let flag_peak = vecmax(running * v(loffn))
end
echo "toggle_flag_peak_v = $&flag_peak"

* OFFSET STEP AND SETTLING
* Each edge settles at the last exit of OUT - REF from 1.5 mV about its value just before
* the next edge (or the end). The step is input-referred, LOEN high less LOEN low.
let index = vector(length(time))
let out = v(out) - v(ref)
let before_rise = out[vecmax((time lt 30e-3) * index)]
let before_fall = out[vecmax((time lt 50e-3) * index)]
let final = out[last]
let high = (time ge 30e-3) * (time lt 50e-3)
let low = time ge 50e-3
let away_high = high * (abs(out - before_fall) gt 1.5e-3)
let away_low = low * (abs(out - final) gt 1.5e-3)
let settle_rise = (time[vecmax(away_high * index) + 1] - 30e-3) * 1e3
let settle_fall = (time[vecmax(away_low * index) + 1] - 50e-3) * 1e3
if vecmax(away_high) < 1
  let settle_rise = 0
end
if vecmax(away_low) < 1
  let settle_fall = 0
end
let drift_before = abs(out[vecmax((time lt 28e-3) * index)] - before_rise)
let drift_high = abs(out[vecmax((time lt 48e-3) * index)] - before_fall)
let drift_low = abs(out[vecmax((time lt 68e-3) * index)] - final)
if drift_before > 0.15e-3 or drift_high > 0.15e-3 or drift_low > 0.15e-3
  echo OUT drift over the last 2 ms before each edge and the end, V: $&drift_before $&drift_high $&drift_low
  echo OUT still moving at the end of a stretch
  quit 1
end
let step = abs(before_fall - before_rise) / 10 * 1e3
let back = abs(final - before_rise) / 10 * 1e3
echo "toggle_step_mv = $&step"
echo "toggle_back_mv = $&back"
echo "settle_rise_ms = $&settle_rise"
echo "settle_fall_ms = $&settle_fall"
quit 0
.endc

.end
