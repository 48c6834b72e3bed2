* Ideal stand-in for dsm_comparator, to check the comparator bench by hand
* A sampling node follows the decision while CLK is low and holds it from the 50 % point of the CLK rise,
* when a holding node takes it over and keeps it through the next reset. The held state reaches D through one delay line
* for a high decision and another for a low decision, and DB is its complement.
* The threshold is standin_offset after a low decision and standin_hysteresis lower after a high one, or
* higher for a negative standin_hysteresis. With
* standin_rises or standin_falls at 0 the stand-in keeps its state where it would decide that polarity.
* From the 50 % point of each CLK rise it draws standin_kick_charge from each input over standin_kick_time,
* and it draws standin_current from VDDD throughout.
* Set these by later global .params, which a .param inside the subcircuit would shadow.
.param standin_offset=0 standin_hysteresis=0 standin_delay_up=1n standin_delay_down=1n
+ standin_rises=1 standin_falls=1 standin_kick_charge=0 standin_kick_time=0.5n standin_current=0
.subckt dsm_comparator INP INN CLK D DB VDDD VSS
* Switch at half of the corner's supply. The holding node's edge takes ln(2)*ron*cstate, 0.7 ps, to its 50 % point.
.model ideal sw vt={vdd/2} vh=0 ron=1 roff=1e15
.param cstate=1p
* decide against the threshold of the held state
bdecide decided VSS v = v(INP) - v(INN) > {standin_offset} - {standin_hysteresis}*(v(state) > v(VDDD)/2)
+ ? ({standin_rises} ? v(VDDD) : v(state)) : ({standin_falls} ? 0 : v(state))
* follow the decision while CLK is low
bclockb clockb VSS v = v(VDDD) - v(CLK)
ssample decided sample clockb VSS ideal
csample sample VSS 1p
* hand it to the holding node while CLK is high
ebuffer buffered VSS sample VSS 1
shold buffered state CLK VSS ideal
cstate state VSS {cstate}
* delay each polarity by its own line
elineup lineup VSS state VSS 1
tup lineup VSS delayedup VSS z0=100 td={standin_delay_up}
rup delayedup VSS 100
elinedown linedown VSS state VSS 1
tdown linedown VSS delayeddown VSS z0=100 td={standin_delay_down}
rdown delayeddown VSS 100
* Take the rise of D from the high line and its fall from the low line. The faster line leads on both
* edges, so that is the larger of the two lines when high decisions are faster and the smaller otherwise.
bd D VSS v = {standin_delay_up} < {standin_delay_down} ? max(v(delayedup), v(delayeddown))
+ : min(v(delayedup), v(delayeddown))
bdb DB VSS v = v(VDDD) - v(D)
* draw the kick charge from each input after the CLK rise
elineclock lineclock VSS CLK VSS 1
tclock lineclock VSS clockdelayed VSS z0=100 td={standin_kick_time}
rclock clockdelayed VSS 100
bkickp INP VSS i = {standin_kick_charge/standin_kick_time}*(v(CLK) > v(VDDD)/2)*(v(clockdelayed) < v(VDDD)/2)
bkickn INN VSS i = {standin_kick_charge/standin_kick_time}*(v(CLK) > v(VDDD)/2)*(v(clockdelayed) < v(VDDD)/2)
* draw the supply current
isupply VDDD VSS {standin_current}
.ends dsm_comparator
