* br_divider ratio error and current
.include ../cells/br_divider.spice

* output held at 1.4 V
VOUT vout 0 1.4
XDUT vout fb 0 br_divider

.control
save v(vout) v(fb) vout#branch
op

* ratio against an exact half
let ratio_error = 100 * (v(fb) / v(vout) - 0.5)
let current = -vout#branch * 1e6
echo "ratio_error_pct = $&ratio_error"
echo "current_ua = $&current"
.endc
.end
