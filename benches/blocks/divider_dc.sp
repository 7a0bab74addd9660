* Divider DC ratio and resistance
vout OUT 0 2.5
* precharge divider grounded, as in phase B
vpregnd PREGND 0 0
xdut OUT FB PRE PREGND 0 divider

.control
set num_threads=1
op
let precharge_current = i(vpregnd)
let current = -i(vout) - precharge_current
let ratio = v(FB) / v(OUT)
let r_top = (v(OUT) - v(FB)) / current
let r_bottom = v(FB) / current
echo "divider_ratio = $&ratio"
echo "r_top = $&r_top"
echo "r_bottom = $&r_bottom"
echo "i_divider_2v5 = $&current"
let precharge_ratio = v(PRE) / v(OUT)
echo "precharge_ratio = $&precharge_ratio"
echo "i_precharge_2v5 = $&precharge_current"
.endc
.end
