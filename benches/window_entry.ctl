* first entry of the output into its window

* find when the output first rises through the window's lower edge
* Set en_start (s) before including this. A crossing must exist after the enable edge, so an
* output that never starts, or one already inside the window at the edge, fails the measure.
meas tran entry_time when v(vout)=1.372 rise=1 from=$&en_start
let entry_us = (entry_time - en_start) * 1e6
echo "entry_us = $&entry_us"
