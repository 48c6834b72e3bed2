* Ideal stand-in for dsm_integrator1 with a single-pole step, to check the settle bench by hand
* P1 tracks the differential input on a hold node. While P2E is above half of 1.8 V the output state
* moves toward standin_gain times a positive held input with the time constant standin_tau, or toward
* standin_gain_down times a negative one with standin_tau_down, and holds otherwise.
* Set them by later global .params, which a .param inside the subcircuit would shadow.
.param standin_tau=2.5n standin_gain=0.5 standin_tau_down=2.5n standin_gain_down=0.5
.subckt dsm_integrator1 INP INN OUTP OUTN X2P X2N VREFP VREFN VCM VCMI IBIAS P1 P1_B P1E P2 P2_B P2E
+ P2D P2D_B P2DB P2DB_B P1Z P1Z_B VDDA VSS
* Keep the capacitors large, so the simulator's gmin of 1e-12 S leaks no visible charge
.param capacitance=10p
.model ideal sw vt=0.9 vh=0 ron=1m roff=1e15
* track the input in P1
einput input VSS INP INN 1
strack input held P1 VSS ideal
chold held VSS 10p
* move the state toward the target of the held input's sign in P2E
.model sign sw vt=1m vh=0 ron=1m roff=1e15
etargetup targetup VSS held VSS {standin_gain}
rup targetup up {standin_tau/capacitance}
sup up charging held VSS sign
etargetdown targetdown VSS held VSS {standin_gain_down}
rdown targetdown down {standin_tau_down/capacitance}
sdown down charging VSS held sign
scharge charging state P2E VSS ideal
cstate state VSS {capacitance}
eoutp OUTP VSS vol='v(VCM) + v(state)/2'
eoutn OUTN VSS vol='v(VCM) - v(state)/2'
* Load every port, since ngspice 45 crashes on the bench's .ic when a port goes nowhere inside
rportinp INP VSS 1g
rportinn INN VSS 1g
rportx2p X2P VSS 1g
rportx2n X2N VSS 1g
rportvrefp VREFP VSS 1g
rportvrefn VREFN VSS 1g
rportvcm VCM VSS 1g
rportvcmi VCMI VSS 1g
rportibias IBIAS VSS 1g
rportp1 P1 VSS 1g
rportp1_b P1_B VSS 1g
rportp1e P1E VSS 1g
rportp2 P2 VSS 1g
rportp2_b P2_B VSS 1g
rportp2e P2E VSS 1g
rportp2d P2D VSS 1g
rportp2d_b P2D_B VSS 1g
rportp2db P2DB VSS 1g
rportp2db_b P2DB_B VSS 1g
rportp1z P1Z VSS 1g
rportp1z_b P1Z_B VSS 1g
rportvdda VDDA VSS 1g
* nets that the bench starts with .ic
rsump SUMP VCMI 1k
rsumn SUMN VCMI 1k
rcmg CMG VSS 1k
.ends dsm_integrator1
