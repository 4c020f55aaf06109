fantrace datasheet curves
.include ../ip/fantrace.spice
.include electrode.spice

.param eoffset=0

.options sparse

* SUPPLY
Vsupply vdd 0 dc {vdd} ac 0

* ELECTRODES
* Electrode resistors are silent, so the noise curve is the amplifier's own.
Vbody bodydrive 0 {vcm}
Xelectrode_body bodydrive body electrode noisy=0

Vcell_inp cellp body dc {eoffset} ac 0.5
Xelectrode_inp cellp inp electrode noisy=0

Vcell_inn celln body dc 0 ac 0.5 180
Xelectrode_inn celln inn electrode noisy=0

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
set wr_singlescale
set wr_vecnames
op

* BIAS CHECK
let headroom_vbp = v(vdd) - v(xdut.vbp)
let level_vbn = v(xdut.vbn)
if headroom_vbp < 0.3 or level_vbn < 0.3
  echo bias did not start
  quit 1
end

* DIFFERENTIAL GAIN
ac dec 20 1 10meg
let gain_db = db((v(out) - v(ref)) / (v(cellp) - v(celln)))
wrdata curves_gain.dat gain_db
let low = gain_db[0]

* SUPPLY GAIN
alter @vcell_inp[acmag] = 0
alter @vcell_inn[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 1 10meg
let supply_db = db((v(out) - v(ref)) / v(vdd))
wrdata curves_supply.dat supply_db

* INPUT NOISE DENSITY
alter @vsupply[acmag] = 0
alter @vcell_inp[acmag] = 1
noise v(out, ref) vcell_inp dec 20 0.1 10k
* noise leaves the integrated plot current, and the spectrum just before it
setplot previous
let density_nv = inoise_spectrum * 1e9
wrdata curves_noise.dat density_nv

echo "curves_gain_1hz_db = $&ac1.low"
quit 0
.endc

.end
