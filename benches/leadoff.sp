fantrace lead-off detection bench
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
* A switch between each electrode's lead terminal and its pin, since an electrode that
* leaves the skin takes its interface with it. INP's lead is open from 4 to 10 ms and
* INN's from 22 to 28 ms. Zero-volt probes carry the source currents.
.model lead sw vt=0.5 vh=0 ron=1 roff=1e14
Vopen_inp open_inp 0 pwl(0 1 4m 1 4.001m 0 10m 0 10.001m 1)
Vopen_inn open_inn 0 pwl(0 1 22m 1 22.001m 0 28m 0 28.001m 1)
Slead_inp lead_inp probe_inp open_inp 0 lead
Slead_inn lead_inn probe_inn open_inn 0 lead
Vprobe_inp probe_inp inp 0
Vprobe_inn probe_inn inn 0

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
save v(vdd) v(out) v(ref) v(inp) v(inn) v(loffp) v(loffn) i(vprobe_inp) i(vprobe_inn) v(xdut.vbp) v(xdut.vbn)
tran 10u 40m 0 10u

* BIAS CHECK
let last = length(time) - 1
let headroom_vbp = v(vdd)[last] - v(xdut.vbp)[last]
let level_vbn = v(xdut.vbn)[last]
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* SOURCE CURRENTS
* Means over 3 to 4 ms, both leads on, signed as flowing out of the pins
let index = vector(length(time))
let window = (time ge 3e-3) * (time lt 4e-3)
let current_inp = -mean(i(vprobe_inp) * window) / mean(window) * 1e9
let current_inn = -mean(i(vprobe_inn) * window) / mean(window) * 1e9
echo "lead_off_current_na = $&current_inp"
echo "lead_off_current_na = $&current_inn"

* FLAGS BEFORE THE LEADS OPEN
let half = v(vdd)[last] / 2
let flags_on = vecmax((v(loffp) + v(loffn)) * window)
if flags_on > half
  echo a flag is high with both leads on
  quit 1
end

* DETECTION
* From the opening to the flag's rising edge, while the other flag stays low
let out = v(out) - v(ref)
let reference = out[vecmax((time lt 4e-3) * index)]
let open_p = (time ge 4e-3) * (time lt 10e-3)
let open_n = (time ge 22e-3) * (time lt 28e-3)
let raised_p = open_p * (v(loffp) gt half)
let raised_n = open_n * (v(loffn) gt half)
if vecmax(raised_p) < 1 or vecmax(raised_n) < 1
  echo a flag did not rise while its lead was open
  quit 1
end
if vecmax(open_p * v(loffn)) > half or vecmax(open_n * v(loffp)) > half
  echo the other flag rose
  quit 1
end
let detect_p = (time[vecmin(index + 1e9 * (1 - raised_p))] - 4e-3) * 1e3
let detect_n = (time[vecmin(index + 1e9 * (1 - raised_n))] - 22e-3) * 1e3
let detect = detect_p
if detect_n > detect
  let detect = detect_n
end
echo "detect_inp_ms = $&detect_p"
echo "detect_inn_ms = $&detect_n"
echo "detect_ms = $&detect"

* RELEASE
* From the closing to the later of the flag falling and the last exit of OUT - REF from
* 1.5 mV about its value before the leads opened. Both must hold over the last 2 ms of
* each closed stretch, or the release did not finish.
let closed_p = (time ge 10e-3) * (time lt 22e-3)
let closed_n = time ge 28e-3
let away = ((abs(out - reference) gt 1.5e-3) + (v(loffp) gt half) + (v(loffn) gt half)) gt 0
let tail_p = (time ge 20e-3) * (time lt 22e-3)
let tail_n = time ge 38e-3
if vecmax(away * tail_p) > 0 or vecmax(away * tail_n) > 0
  echo the lead did not release within its window
  quit 1
end
let release_p = (time[vecmax(away * closed_p * index) + 1] - 10e-3) * 1e3
let release_n = (time[vecmax(away * closed_n * index) + 1] - 28e-3) * 1e3
if vecmax(away * closed_p) < 1 or vecmax(away * closed_n) < 1
  echo OUT never left its band, so the lead was not opened
  quit 1
end
let release = release_p
if release_n > release
  let release = release_n
end
echo "release_inp_ms = $&release_p"
echo "release_inn_ms = $&release_n"
echo "release_ms = $&release"

let flag_p = v(loffp)
let flag_n = v(loffn)
let output_mv = out * 1e3
set wr_singlescale
set wr_vecnames
wrdata leadoff.dat flag_p flag_n output_mv
quit 0
.endc

.end
