fantrace lead-off bench, both leads together
.include ../ip/fantrace.spice
.include electrode.spice

* SUPPLY, LOEN WITH IT
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vloen loen 0 pwl(0 0 10u {vdd})

* ELECTRODES
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body 0
Xelectrode_inp cellp lead_inp electrode

Vcell_inn celln body 0
Xelectrode_inn celln lead_inn electrode

* LEADS
* Both open from 4 to 10 ms
.model lead sw vt=0.5 vh=0 ron=1 roff=1e14
Vopen open 0 pwl(0 1 4m 1 4.001m 0 10m 0 10.001m 1)
Slead_inp lead_inp inp open 0 lead
Slead_inn lead_inn inn open 0 lead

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
tran 10u 22m 0 10u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* DETECTION
* From the opening to the later of the two flags' rising edges
let index = vector(length(time))
let half = v(vdd)[last] / 2
let open = (time ge 4e-3) * (time lt 10e-3)
let raised_p = open * (v(loffp) gt half)
let raised_n = open * (v(loffn) gt half)
* From 1 ms, since the flags are not defined while the supply ramps and the bias starts
let before = (time ge 1e-3) * (time lt 4e-3)
let flags_before = vecmax(before * (v(loffp) + v(loffn)))
if flags_before > half
  echo a flag is high with both leads on
  quit 1
end
if vecmax(raised_p) < 1 or vecmax(raised_n) < 1
  echo a flag did not rise while its lead was open
  quit 1
end
let detect = (time[vecmin(index + 1e9 * (1 - raised_p))] - 4e-3) * 1e3
let detect_n = (time[vecmin(index + 1e9 * (1 - raised_n))] - 4e-3) * 1e3
if detect_n > detect
  let detect = detect_n
end
echo "detect_ms = $&detect"

* RELEASE
* From the closing to the later of both flags falling and the last exit of OUT - REF from
* 1.5 mV about its value before the leads opened, which must hold over the last 2 ms
let out = v(out) - v(ref)
let reference = out[vecmax((time lt 4e-3) * index)]
let closed = time ge 10e-3
let away = ((abs(out - reference) gt 1.5e-3) + (v(loffp) gt half) + (v(loffn) gt half)) gt 0
let tail = time ge 20e-3
if vecmax(away * tail) > 0
  echo the leads did not release within the window
  quit 1
end
let release = (time[vecmax(away * closed * index) + 1] - 10e-3) * 1e3
if vecmax(away * closed) < 1
  let release = 0
end
echo "release_ms = $&release"
quit 0
.endc

.end
