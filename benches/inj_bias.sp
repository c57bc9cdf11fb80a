* inj_bias: unit injector currents, bias levels and settling from a supply ramp
* The PMOS unit injector is the one inside a pn_inv4 input, read as the
* current into that input while a source holds it at ground. The NMOS one
* is the nn_buf injector, read as the current out of a source that holds
* its input at VDD.

vdd VDD 0 pwl 0 0 1n {vdd}
xbias VBP VBN VDD 0 inj_bias
xstage A VBP y0 y1 y2 y3 VDD 0 pn_inv4
va A 0 0
xbuf N VBN z0 z1 VDD 0 nn_buf
vn VDD N 0

.tran 5p 40n

.control
set num_threads=1
run
* settled values near the end, settling from the start of the 1 ns ramp
meas tran i_end find i(va) at=39n
meas tran in_end find i(vn) at=39n
meas tran vbp_end find v(vbp) at=39n
meas tran vbn_end find v(vbn) at=39n
let unit_current_ua = i_end * 1e6
let unit_current_n_ua = in_end * 1e6
let unit_current_n_pct = 100 * in_end / i_end
let vbp_v = vbp_end
let vbn_v = vbn_end
* settled when both currents are within 5% of their end values
let target = 0.95 * i_end
let target_n = 0.95 * in_end
meas tran t_settle when i(va)=target cross=1
meas tran t_settle_n when i(vn)=target_n cross=1
let settle_ns = t_settle * 1e9
if t_settle_n > t_settle
  let settle_ns = t_settle_n * 1e9
end
echo "unit_current_ua = $&unit_current_ua"
echo "unit_current_n_ua = $&unit_current_n_ua"
echo "unit_current_n_pct = $&unit_current_n_pct"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "settle_ns = $&settle_ns"
.endc
.end
