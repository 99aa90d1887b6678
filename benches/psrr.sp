* bombo-rail supply rejection
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param load=10m

* supplies and bench sources
* Only VIN carries the AC signal. The IBIAS source hangs from VIN and follows it.
VIN vin 0 dc {vdd} ac 1
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 {load}

* operating point guess, as in the accuracy deck
* At ss_cold and 1.95 V the operating point fell back to a transient without it.
.param vguess={vdd}
.include guess_top.inc

.control
ac dec 40 10 100meg

* write the datasheet curve
wrdata psrr_vout vdb(vout)

* convert the output swing to rejection
meas ac vout_10k_db find vdb(vout) at=10e3
meas ac vout_1m_db find vdb(vout) at=1e6
let psrr_10k = -vout_10k_db
let psrr_1m = -vout_1m_db
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1m_db = $&psrr_1m"

.endc
.end
