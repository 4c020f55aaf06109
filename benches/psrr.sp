fantrace supply rejection bench
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

* SUPPLY
Vsupply vdd 0 dc {vdd} ac 0

* ELECTRODES
Vbody bodydrive 0 {vcm}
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
* The trim pins hang on the supply node, so they carry the supply ripple as the chip's own pins would.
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
ac lin 1 100k 100k
let gain_dm = mag((v(out) - v(ref)) / (v(cellp) - v(celln)))

* SUPPLY GAIN
alter @vcell_inp[acmag] = 0
alter @vcell_inn[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 100k 100k
let gain_vdd = mag((v(out) - v(ref)) / v(vdd))

let psrr_db = 20 * log10(ac1.gain_dm / gain_vdd)
echo "psrr_100k_db = $&psrr_db"
echo "psrr_100k_dm_gain = $&ac1.gain_dm"
echo "psrr_100k_vdd_gain = $&gain_vdd"
quit 0
.endc

.end
