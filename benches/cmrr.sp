fantrace common-mode rejection bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 {vdd}

* ELECTRODES
* The common-mode drive sits on the body electrode, so both signal electrodes follow it.
Vbody bodydrive 0 dc {vcm} ac 0
Xelectrode_body bodydrive body electrode

Vcell_inp cellp body dc {eoffset} ac 0.5
Xelectrode_inp cellp inp electrode

Vcell_inn celln body dc 0 ac 0.5 180
Xelectrode_inn celln inn electrode

* REFERENCE AND LOAD
Vref refdrive 0 {vref}
Rref refdrive ref 10
Cload out 0 20p
Cflag_p loffp 0 100f
Cflag_n loffn 0 100f

* MACRO AT MID-CODE
Xdut vdd 0 inp inn ref out vdd 0 0 0 0 0 0 vdd 0 loffp loffn fantrace

.control
set num_threads=1
op

* BIAS CHECK
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* DIFFERENTIAL GAIN
ac lin 1 50 50
let gain_dm = mag((v(out) - v(ref)) / (v(cellp) - v(celln)))

* COMMON-MODE GAIN
alter @vcell_inp[acmag] = 0
alter @vcell_inn[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let gain_cm = mag((v(out) - v(ref)) / v(bodydrive))

* Signed, so that a common-mode gain above the differential gain reads below 0 dB.
let cmrr_db = 20 * log10(ac1.gain_dm / gain_cm)
echo "cmrr_50hz_db = $&cmrr_db"

* SHARES, INPUT-REFERRED, PPM OF THE COMMON MODE
* Each input op amp's share is its own input error (INP - FB1 for A1), with the sign that it
* takes in INP - INN. The rest is the difference stage: the R3/R4 bridge, REF's source and A3.
let referred = ((v(out) - v(ref)) / v(bodydrive)) / ac1.gain_dm * 1e6
let share_a1 = real(-(v(inp) - v(xdut.fb1)) / v(bodydrive)) * 1e6
let share_a2 = real((v(inn) - v(xdut.fb2)) / v(bodydrive)) * 1e6
let share_total = real(referred)
let share_rest = share_total - share_a1 - share_a2
echo "cmrr_share_a1_ppm = $&share_a1"
echo "cmrr_share_a2_ppm = $&share_a2"
echo "cmrr_share_rest_ppm = $&share_rest"
echo "cmrr_share_total_ppm = $&share_total"
quit 0
.endc

.end
