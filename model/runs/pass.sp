* bombo-rail model run: pass device
.include model_header.spice
.include model_cells.spice
.include model_bias.spice

* pass device with its gate, input and output on sources
VIN vin 0 1.7
VOUT vout 0 1.4
VG vg 0 1.0
VEN en 0 1.7
XPS vin vg vout en br_pass

.control
save vin#branch vout#branch vg#branch v(vg)

* sweep the gate at VSD of 0.10, 0.30 and 0.55 V
foreach supply 1.5 1.7 1.95
  alter vin dc = $supply
  alter ven dc = $supply
  dc vg 0 $supply 5m
  wrdata pass_iv_$supply v(vg) vout#branch
end

* find the gate for 0.1 and 10 mA at 1.7 V
alter vin dc = 1.7
alter ven dc = 1.7
dc vg 0.2 1.7 1m
meas dc vg_low find v(vg) when vout#branch=1e-4
meas dc vg_high find v(vg) when vout#branch=1e-2

* gate capacitance to the input and to the output at each
foreach bias $&vg_low $&vg_high
  alter vg dc = $bias
  alter vg ac = 1
  ac lin 1 10k 10k
  let c_input = abs(imag(vin#branch)) / (2 * pi * 10e3)
  let c_output = abs(imag(vout#branch)) / (2 * pi * 10e3)
  echo "gate_bias $bias c_input $&c_input c_output $&c_output"
end

* on-resistance at the amplifier's gate floor and 0.1 V across, at 1.5 V
alter vin dc = 1.5
alter ven dc = 1.5
alter vg ac = 0
alter vg dc = $&gate_floor
op
let r_on = 0.1 / abs(vout#branch)
echo "on_resistance $&r_on"

* gate pull-up while disabled, 0.5 V below the input
alter vin dc = 1.7
alter ven dc = 0
alter vg dc = 1.2
op
let i_off = abs(vg#branch)
echo "off_current $&i_off at 0.5"
.endc
.end
