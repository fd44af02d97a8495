* Stand-in for olive_ref: VREF is half of VDD behind rvref on the bench's 1 pF and IREF is 2 nA per volt of
* VDD behind riref on 1 pF, so each settles with its own time constant; vbump adds a step to VREF
.param rvref=100meg riref=100meg bump=0 bump_at=1 bump_width=1
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
evref half VSS VDD VSS 0.5
vbump half top pulse(0 {bump} {bump_at} 1u 1u {bump_width} 10)
rvref top VREF {rvref}
efollow follow VSS VDD VSS 1
riref follow slow {riref}
cslow slow VSS 1p
biout VDD IOUT i = 2n * v(slow)
.ends
