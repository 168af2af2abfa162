* an idle digital latch: ngspice's HSPICE mode solves every point of a dc sweep from scratch
* unless the circuit holds an event-driven instance, and then starts each point from the last
Aidle0 idle1 idle0 idle_inverter
Aidle1 idle0 idle1 idle_inverter
.model idle_inverter d_inverter
