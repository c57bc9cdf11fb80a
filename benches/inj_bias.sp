* inj_bias: unit injector current, bias levels and settling from a supply ramp
* The unit injector is the one inside a pn_inv4 input, read as the current
* into that input while a source holds it at ground.

vdd VDD 0 pwl 0 0 1n {vdd}
xbias VBP VBN VDD 0 inj_bias
xstage A VBP y0 y1 y2 y3 VDD 0 pn_inv4
va A 0 0

.tran 5p 40n

.control
set num_threads=1
run
* settled values near the end, settling from the start of the 1 ns ramp
meas tran i_end find i(va) at=39n
meas tran vbp_end find v(vbp) at=39n
meas tran vbn_end find v(vbn) at=39n
let unit_current_ua = i_end * 1e6
let vbp_v = vbp_end
let vbn_v = vbn_end
let target = 0.95 * i_end
meas tran t_settle when i(va)=target cross=1
let settle_ns = t_settle * 1e9
echo "unit_current_ua = $&unit_current_ua"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "settle_ns = $&settle_ns"
.endc
.end
