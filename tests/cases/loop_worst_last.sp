* loop gain check: three crossings, worst last
* Poles at 1 kHz and 200 kHz, so the resonance crossing (56.36 deg at 3258.27 kHz) is worse than the first (70.00 deg).

* amplifier with two poles
EAMP n1 0 0 fba 2000
RP1 n1 n2 1k
CP1 n2 0 159.155n
EBUF n3 0 n2 0 1
RP2 n3 n4 1k
CP2 n4 0 795.775p

* resonance at 3 MHz with Q = 4, added to the output
EBP nb1 0 n2 0 1
LBP nb1 nb2 212.207u
CBP nb2 nb3 13.2629p
RBP nb3 0 1k
EOUT n5 n6 n4 0 1
EPEAK n6 0 nb3 0 19

* output and loaded feedback network
RO n5 out 10k
RL out 0 20k
R1 out fbd 30k
R2 fbd 0 10k
RIN fba 0 20k

* break at the amplifier input
VLOOP fba fbd dc 0 ac 0
ILOOP 0 fbd dc 0 ac 0

.control
set num_threads=1
.include ../../benches/loop_gain.ctl
.endc
.end
