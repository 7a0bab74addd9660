* Divider DC ratio and resistance
vout OUT 0 2.5
xdut OUT FB 0 divider

.control
set num_threads=1
op
let current = -i(vout)
let ratio = v(FB) / v(OUT)
let r_top = (v(OUT) - v(FB)) / current
let r_bottom = v(FB) / current
echo "divider_ratio = $&ratio"
echo "r_top = $&r_top"
echo "r_bottom = $&r_bottom"
echo "i_divider_2v5 = $&current"
.endc
.end
