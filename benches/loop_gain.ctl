* loop gain by double injection at FB
* The including deck must break the loop with vloop (plus side on fba, minus on fbd) and
* iloop (from ground into fbd), both at 0 V or 0 A DC. A reversed break is rejected below.

* inject a voltage
alter @iloop[acmag] = 0
alter @vloop[acmag] = 1
ac dec 100 1 10g
let loop_tv = -v(fbd) / v(fba)
let loop_step = mean(real(v(fba) - v(fbd)))
set loop_first = $curplot

* inject a current
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 100 1 10g
let loop_ti = (1 + i(vloop)) / (-i(vloop))
let loop_tv = {$loop_first}.loop_tv
let loop_step = {$loop_first}.loop_step

* combine both injections
* Middlebrook's combination of the two ratios is exact for finite impedances on both sides.
let loop_t = (loop_tv * loop_ti - 1) / (loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_ph = cph(loop_t) * 180 / pi
let loop_lf = log10(real(frequency))
let loop_n = length(loop_db)

* find every unity crossing and keep the worst margin
let loop_pm = 1000
let loop_ugf = 0
let loop_gm = 1000
let loop_k = 1
while loop_k < loop_n
  let loop_a = loop_db[loop_k - 1]
  let loop_b = loop_db[loop_k]
  if loop_a * loop_b <= 0 and loop_a ne loop_b
    let loop_x = loop_a / (loop_a - loop_b)
    let loop_p = 180 + loop_ph[loop_k - 1] + loop_x * (loop_ph[loop_k] - loop_ph[loop_k - 1])
    if loop_p < loop_pm
      let loop_pm = loop_p
      let loop_ugf = 10 ^ (loop_lf[loop_k - 1] + loop_x * (loop_lf[loop_k] - loop_lf[loop_k - 1]))
    end
  end
  let loop_a = loop_ph[loop_k - 1] + 180
  let loop_b = loop_ph[loop_k] + 180
  if loop_a > 0 and loop_b <= 0 and loop_gm > 999
    let loop_x = loop_a / (loop_a - loop_b)
    let loop_gm = -(loop_db[loop_k - 1] + loop_x * (loop_db[loop_k] - loop_db[loop_k - 1]))
  end
  let loop_k = loop_k + 1
end

* reject a reversed break, a loop without negative feedback or without a crossing
* Each is printed as a margin of 0 degrees, so it fails any limit.
let loop_ground = @iloop[neg_node]
if abs(loop_step - 1) > 1e-6 or loop_ground ne 0
  echo "break reversed: vloop must step fba above fbd, and iloop must feed fbd from ground"
  let loop_pm = 0
end
let loop_ph0 = loop_ph[0]
if abs(loop_ph0) > 90
  echo "loop gain is negative at the lowest frequency: positive feedback"
  let loop_pm = 0
end
if loop_pm > 999
  echo "loop gain never crosses unity between 1 Hz and 10 GHz"
  let loop_pm = 0
end

* print the margins
let loop_ugf_khz = loop_ugf / 1000
echo "pm_deg = $&loop_pm"
echo "ugf_khz = $&loop_ugf_khz"
if loop_gm < 999
  echo "gm_db = $&loop_gm"
else
  echo "phase stays above -180 degrees up to 10 GHz"
end
