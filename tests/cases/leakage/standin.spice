* Stand-in for olive_ref whose start-up pfets shift IREF by a known amount, for the leakage bench's tests
.param i0=10n a=0.04 b=0.02 c=0.01 held=0 isup=5n rpull=1g
.func high(x) {0.5 * (1 + tanh(50 * (x - 0.6)))}

.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
* three pfets turned on, each pulling its net up against rpull; the one on IOUT is off and adds
* its own leakage, under 1 pA at tt, 27 C
XMSI1 VREF VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSI2 NG VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSC1 PG VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSC2 IOUT VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
RVREF VREF VSS {rpull}
RNG NG VSS {rpull}
RPG PG VSS {rpull}
RPC PC VSS {rpull}
* IREF is i0, raised by a, b and c while VREF, NG and PG are high, and held times i0 while PC is high
BIREF VDD IOUT i = i0 * ((1 + a * high(v(VREF)) + b * high(v(NG)) + c * high(v(PG))) * (1 - high(v(PC))) + held * high(v(PC)))
BSUP VDD VSS i = isup
.ends
