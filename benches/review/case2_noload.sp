* case 2: fixture holding a negative capacitor and no index load, tt, schematic

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 tr=33.33p cneg=0

.subckt inj_bias vbp vdd
xdiode vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xref vbp 0 0 rppd w=0.5u l=10u
.ends

.subckt unit_load a vbp vdd
xinj a vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdrv y a 0 0 sg13_lv_nmos w=1u l=0.13u
xterm y vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

vddf vddf 0 {vdd}
vin in 0 pwl(0 {vdd} 200p {vdd} {200p+tr} 0 700p 0 {700p+tr} {vdd})
xbias vbp vddf inj_bias
xdrv y in 0 0 sg13_lv_nmos w=1u l=0.13u
xrcv y vbp vddf unit_load
cneg y 0 {cneg}

* Between -1.0 and -1.48 fF the net capacitance of y turns negative. The -1.48 fF
* pass then runs to the end with y hundreds of volts off the rails, and the
* -4.0 fF pass aborts (timestep too small), so ngspice exits with 1.
.control
set num_threads=1

alterparam cneg = -1.0f
reset
tran 1p 1.2n 0 1p
let v = time[length(time)-1]*1e12
echo "neg1f0_end_ps = $&v"
let v = vecmax(v(y))
echo "neg1f0_ymax_v = $&v"
let v = vecmin(v(y))
echo "neg1f0_ymin_v = $&v"

alterparam cneg = -1.48f
reset
tran 1p 1.2n 0 1p
let v = time[length(time)-1]*1e12
echo "neg1f48_end_ps = $&v"
let v = vecmax(v(y))
echo "neg1f48_ymax_v = $&v"
let v = vecmin(v(y))
echo "neg1f48_ymin_v = $&v"

alterparam cneg = -4.0f
reset
tran 1p 1.2n 0 1p
let v = time[length(time)-1]*1e12
echo "neg4f0_end_ps = $&v"
let v = vecmax(v(y))
echo "neg4f0_ymax_v = $&v"
let v = vecmin(v(y))
echo "neg4f0_ymin_v = $&v"
.endc
.end
