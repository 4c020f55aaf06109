fantrace noise bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0
.param lead_off=0
.param electrode_noisy=0
.param trim_msb=1 trim_low=0

.options sparse

* SUPPLY
Vsupply vdd 0 {vdd}

* LEAD-OFF DETECTION
Vloen loen 0 {vdd * lead_off}

* ELECTRODES
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode noisy={electrode_noisy}

Vcell_inp cellp body dc {eoffset} ac 1
Xelectrode_inp cellp inp electrode noisy={electrode_noisy}

Vcell_inn celln body dc 0
Xelectrode_inn celln inn electrode noisy={electrode_noisy}

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* TRIM CODE OF A1
* Codes 0, 64 and 127 need only two levels: TRIM6 alone, and TRIM5 to TRIM0 together.
Vtrim6 trim6 0 {vdd * trim_msb}
Vtrim_low trim_low 0 {vdd * trim_low}

Xdut vdd 0 inp inn ref out trim6 trim_low trim_low trim_low trim_low trim_low trim_low vdd loen loffp loffn fantrace

.control
set num_threads=1

* MID-CODE, ELECTRODES SILENT
* The integral reads low by about 1/N of an interval, so the sweep is dense (200 a decade, -0.1%).
op
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* LEAD-OFF SOURCES
* With LOEN high each source lifts its input by I (Rs + Rp), about 3 mV.
if v(loen) > v(vdd) / 2 and v(inn) - v(body) < 1e-3
  echo the lead-off sources are off
  quit 1
end
noise v(out, ref) vcell_inp dec 200 0.5 150 1
let total = inoise_total * 1e6
set code64 = "$&total"
print all > noise_devices.txt

* CODE 0
alterparam trim_msb=0
reset
op
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end
noise v(out, ref) vcell_inp dec 200 0.5 150
let total = inoise_total * 1e6
set code0 = "$&total"

* CODE 127
alterparam trim_msb=1
alterparam trim_low=1
reset
op
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end
noise v(out, ref) vcell_inp dec 200 0.5 150
let total = inoise_total * 1e6
set code127 = "$&total"

* MID-CODE, ELECTRODES NOISY
alterparam trim_low=0
alterparam electrode_noisy=1
reset
op
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end
noise v(out, ref) vcell_inp dec 200 0.5 150
let total = inoise_total * 1e6
set with_electrodes = "$&total"

* SUMMARY
* The runs leave their figures in variables, because every analysis opens a new current plot.
setplot const
let code0 = $code0
let code64 = $code64
let code127 = $code127
let with_electrodes = $with_electrodes
let electrodes = sqrt(abs(with_electrodes^2 - code64^2))
let worst = code0
if code64 > worst
  let worst = code64
end
if code127 > worst
  let worst = code127
end
echo "noise_code0_uvrms = $&code0"
echo "noise_code64_uvrms = $&code64"
echo "noise_code127_uvrms = $&code127"
echo "noise_uvrms = $&worst"
echo "noise_electrodes_uvrms = $&electrodes"

* SHARES AT MID-CODE
* A post script sums the device noise of the first run by block.
quit 0
.endc

.end
