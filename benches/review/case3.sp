* case 3: pn_nand2s output on a wired node with another drain, tt, schematic

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2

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

.subckt pn_nand2s a b y ym vbp vdd
xinja a vbp vdd injector
xinjb b vbp vdd injector
xtop y a ym 0 sg13_lv_nmos w=1.5u l=0.13u
xbot ym b 0 0 sg13_lv_nmos w=3u l=0.13u
.ends

* slice: pn_nand2s with one unit receiver on each output net, and one drain
* of another inverter X, gate x, on the net named by wired
.subckt slice_ym a b x y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xly y vbp vddf unit_load
xlym ym vbp vddf unit_load
xdrain ym x 0 0 sg13_lv_nmos w=1u l=0.13u
.ends

.subckt slice_y a b x y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xly y vbp vddf unit_load
xlym ym vbp vddf unit_load
xdrain y x 0 0 sg13_lv_nmos w=1u l=0.13u
.ends

* as slice_y with YM unconnected
.subckt slice_y_alone a b x y ym vddf
xbias vbp vddf inj_bias
xdut a b y ym vbp vddf pn_nand2s
xly y vbp vddf unit_load
xdrain y x 0 0 sg13_lv_nmos w=1u l=0.13u
.ends

vddf vddf 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* A=1, B=0: Y must be 1, YM must be 1 unless X pulls its own net
x1 high low high y1 ym1 vddf slice_ym
x2 high low low y2 ym2 vddf slice_ym
x3 high low high y3 ym3 vddf slice_y
x4 high low low y4 ym4 vddf slice_y

* A=0, B=0: top device off, the wired net stays apart
x5 low low high y5 ym5 vddf slice_ym

* YM unconnected, Y wired: Y = !(A&B) & !X
x6 high low high y6 ym6 vddf slice_y_alone
x7 high low low y7 ym7 vddf slice_y_alone
x8 high high low y8 ym8 vddf slice_y_alone

.control
set num_threads=1
op
let m = 1e3
let v = v(y1)*m
echo "ym_wired_x_on_y_mv = $&v"
let v = v(ym1)*m
echo "ym_wired_x_on_ym_mv = $&v"
let v = v(y2)*m
echo "ym_wired_x_off_y_mv = $&v"
let v = v(ym2)*m
echo "ym_wired_x_off_ym_mv = $&v"
let v = v(y3)*m
echo "y_wired_x_on_y_mv = $&v"
let v = v(ym3)*m
echo "y_wired_x_on_ym_mv = $&v"
let v = v(y4)*m
echo "y_wired_x_off_y_mv = $&v"
let v = v(ym4)*m
echo "y_wired_x_off_ym_mv = $&v"
let v = v(y5)*m
echo "ym_wired_x_on_a0_y_mv = $&v"
let v = v(ym5)*m
echo "ym_wired_x_on_a0_ym_mv = $&v"
let v = v(y6)*m
echo "y_alone_x_on_y_mv = $&v"
let v = v(y7)*m
echo "y_alone_x_off_y_mv = $&v"
let v = v(y8)*m
echo "y_alone_ab_high_y_mv = $&v"
let v = v(y1)/1.2*100
echo "ym_wired_y_level_pct = $&v"
let v = v(ym3)/1.2*100
echo "y_wired_ym_level_pct = $&v"
.endc
.end
