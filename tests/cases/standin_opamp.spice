* Stand-in for two_stage_opamp in bench measurement tests: ideal elements with known figures.
* Open-loop gain a0 with poles f1 and f2, slew irise/c1 and ifall/c1, output clamped at
* lo above VSS and hi below VDD, offset vos, input noise of the resistor rn, quiescent iq.
.subckt two_stage_opamp INN INP OUT IBIAS VDD VSS a0=1e4 f1=1k f2=10meg cmrr=1e4 psrr=3162
+ vos=0 iq=90u irise=100u ifall=100u lo=0.2 hi=0.25 rn=1m vdd_nom=3.3

* bias pin and supply
RB IBIAS VSS 10k noisy=0
IQ VDD VSS {iq}

* offset and input noise
VOS P1 INP {vos}
RN P1 P2 {rn}

* first stage: limited transconductance into r1 c1
.param c1=1p r1={1/(6.283185307*f1*c1)} gm1={a0/r1}
VREF REF VSS 1.65
B1 REF X I = min(max({gm1}*(v(P2)-v(INN)) + {gm1/cmrr}*((v(P2)+v(INN))/2-1.65) + {gm1/psrr}*(v(VDD)-v(VSS)-{vdd_nom}), -{ifall}), {irise})
R1 X REF {r1} noisy=0
C1 X REF {c1}

* second pole and clamped output
E2 Y REF X REF 1
R2 Y Z 1k noisy=0
C2 Z REF {1/(6.283185307*1k*f2)}
B3 OUT VSS V = min(max(v(Z)-v(VSS), {lo}), v(VDD)-v(VSS)-{hi})
.ends
