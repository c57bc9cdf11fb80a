* case 1: pn_nand2s B arcs against the load on the other output, tt, schematic

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 tr=33.33p

.subckt inj_bias vbp vdd
xdiode vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xref vbp 0 0 rppd w=0.5u l=10u
.ends

.subckt injector node vbp vdd
xinj node vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* pn_inv1 input, its output on a reference injector
.subckt unit_load a vbp vdd
xinj a vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdrv y a 0 0 sg13_lv_nmos w=1u l=0.13u
xterm y vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* study sizes: top 1.5u, bottom 3u for both injector currents
.subckt pn_nand2s a b y ym vbp vdd
xinja a vbp vdd injector
xinjb b vbp vdd injector
xtop y a ym 0 sg13_lv_nmos w=1.5u l=0.13u
xbot ym b 0 0 sg13_lv_nmos w=3u l=0.13u
.ends

* cell in its fixture, one bias each so the copies stay apart
.subckt fixture a b y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xly y vbp vddf unit_load
xlym ym vbp vddf unit_load
.ends

* as fixture with YM or Y left unconnected
.subckt fixture_ym_open a b y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xly y vbp vddf unit_load
.ends

.subckt fixture_y_open a b y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xlym ym vbp vddf unit_load
.ends

vddf vddf 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vbf bf 0 pwl(0 {vdd} 200p {vdd} {200p+tr} 0)
vbr br 0 pwl(0 0 200p 0 {200p+tr} {vdd})

* B falls with A high, extra load on Y of 0, 5, 10 and 20 fF
x0 high bf y0 ym0 vddf fixture
x5 high bf y5 ym5 vddf fixture
c5 y5 0 5f
x10 high bf y10 ym10 vddf fixture
c10 y10 0 10f
x20 high bf y20 ym20 vddf fixture
c20 y20 0 20f

* B falls with A low (the slowest side state of B to YM at light load), YM unit or 20 fF
xa0 low bf ya0 yma0 vddf fixture
xa20 low bf ya20 yma20 vddf fixture
ca20 yma20 0 20f

* B falls with A high, extra load on YM of 5, 10 and 20 fF, and 20 fF on both
xm5 high bf ym5y ym5m vddf fixture
cm5 ym5m 0 5f
xm10 high bf ym10y ym10m vddf fixture
cm10 ym10m 0 10f
xm20 high bf ym20y ym20m vddf fixture
cm20 ym20m 0 20f
xb20 high bf yb20 ymb20 vddf fixture
cb20y yb20 0 20f
cb20m ymb20 0 20f

* B falls with A high, the other output unconnected
xo1 high bf yo1 ymo1 vddf fixture_ym_open
xo2 high bf yo2 ymo2 vddf fixture_y_open

* B rises with A high, Y falls, YM unit or 20 fF
xr0 high br yr0 ymr0 vddf fixture
xr20 high br yr20 ymr20 vddf fixture
cr20 ymr20 0 20f

.control
set num_threads=1
tran 1p 1.2n 0 1p

meas tran d_ym_y0 trig v(bf) val=0.6 fall=1 targ v(ym0) val=0.6 rise=1
meas tran d_ym_y5 trig v(bf) val=0.6 fall=1 targ v(ym5) val=0.6 rise=1
meas tran d_ym_y10 trig v(bf) val=0.6 fall=1 targ v(ym10) val=0.6 rise=1
meas tran d_ym_y20 trig v(bf) val=0.6 fall=1 targ v(ym20) val=0.6 rise=1
meas tran d_ym_a0 trig v(bf) val=0.6 fall=1 targ v(yma0) val=0.6 rise=1
meas tran d_ym20_a0 trig v(bf) val=0.6 fall=1 targ v(yma20) val=0.6 rise=1
meas tran d_y_ym0 trig v(bf) val=0.6 fall=1 targ v(y0) val=0.6 rise=1
meas tran d_y_ym5 trig v(bf) val=0.6 fall=1 targ v(ym5y) val=0.6 rise=1
meas tran d_y_ym10 trig v(bf) val=0.6 fall=1 targ v(ym10y) val=0.6 rise=1
meas tran d_y_ym20 trig v(bf) val=0.6 fall=1 targ v(ym20y) val=0.6 rise=1
meas tran d_ym20_y0 trig v(bf) val=0.6 fall=1 targ v(ym20m) val=0.6 rise=1
meas tran d_ym20_y20 trig v(bf) val=0.6 fall=1 targ v(ymb20) val=0.6 rise=1
meas tran d_y_open trig v(bf) val=0.6 fall=1 targ v(yo1) val=0.6 rise=1
meas tran d_ym_open trig v(bf) val=0.6 fall=1 targ v(ymo2) val=0.6 rise=1
meas tran d_yf_ym0 trig v(br) val=0.6 rise=1 targ v(yr0) val=0.6 fall=1
meas tran d_yf_ym20 trig v(br) val=0.6 rise=1 targ v(yr20) val=0.6 fall=1
meas tran y_low find v(y0) at=190p
meas tran ym_low find v(ym0) at=190p

let s = 1e12
let v = d_ym_y0*s
echo "ym_rise_a1_y_unit_ps = $&v"
let v = d_ym_y5*s
echo "ym_rise_a1_y_5f_ps = $&v"
let v = d_ym_y10*s
echo "ym_rise_a1_y_10f_ps = $&v"
let v = d_ym_y20*s
echo "ym_rise_a1_y_20f_ps = $&v"
let v = d_ym_a0*s
echo "ym_rise_a0_y_unit_ps = $&v"
let v = d_ym20_a0*s
echo "ym20f_rise_a0_ps = $&v"
let v = d_y_ym0*s
echo "y_rise_ym_unit_ps = $&v"
let v = d_y_ym5*s
echo "y_rise_ym_5f_ps = $&v"
let v = d_y_ym10*s
echo "y_rise_ym_10f_ps = $&v"
let v = d_y_ym20*s
echo "y_rise_ym_20f_ps = $&v"
let v = d_ym20_y0*s
echo "ym20f_rise_y_unit_ps = $&v"
let v = d_ym20_y20*s
echo "ym20f_rise_y_20f_ps = $&v"
let v = d_y_open*s
echo "y_rise_ym_open_ps = $&v"
let v = d_ym_open*s
echo "ym_rise_y_open_ps = $&v"
let v = d_yf_ym0*s
echo "y_fall_ym_unit_ps = $&v"
let v = d_yf_ym20*s
echo "y_fall_ym_20f_ps = $&v"
let v = (d_ym_y20/d_ym_a0-1)*100
echo "ym_real_over_table_pct = $&v"
let v = (d_y_ym20/d_y_ym0-1)*100
echo "y_real_over_table_pct = $&v"
let v = y_low*1e3
echo "y_low_mv = $&v"
let v = ym_low*1e3
echo "ym_low_mv = $&v"
let v = y_low/1.2*100
echo "y_rail_gap_pct = $&v"
.endc
.end
