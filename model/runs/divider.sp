* bombo-rail model run: feedback divider
.include model_header.spice
.include model_cells.spice

VOUT vout 0 1.4
XDV vout fb 0 br_divider

.control
save v(fb) vout#branch
op
let ratio = v(fb) / 1.4
let current = abs(vout#branch)
echo "divider_ratio $&ratio"
echo "divider_current $&current at 1.4"
.endc
.end
