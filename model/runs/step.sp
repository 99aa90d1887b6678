* bombo-rail model run: load step on the transistors at 1.7 V
.include model_header.spice
.include model_cells.spice
.include model_top.spice

* supplies and bench sources
VIN vin 0 1.7
VEN en_src 0 1.7
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load, the load as in the model's step
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 pwl(0 0.1m 40u 0.1m 41u 10m 61u 10m 62u 0.1m)

.tran 10n 83u 0 20n

.control
save vout xdut.xcore.vg
run
linearize vout
wrdata step_transistors vout
.endc
.end
