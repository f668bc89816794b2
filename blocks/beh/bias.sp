* bias, behavioural view: the reference input and a fixed vbn (tickcleantx: architecture, Blocks).
* iref takes the bench's 100 uA into a 3 kohm stand-in for the diode (0.3 V at the pin). vbn is an
* ideal source at 0.43 V (the transistor bias's vbn at tt), which the behavioural cmlmux reads as
* 'tail on'; 100 ohm of output resistance. Same ports as blocks/bias.sp.
.subckt bias iref vbn vdda vss
Rref iref vss {3k*res_scale}
Evbn vbn0 vss vol = '0.43'
Rout vbn0 vbn {100*res_scale}
* the bias's own supply draw, 100 uA from vdda, stands for the replica branch
Gq vdda vss cur = '100u'
Cw_vbn vbn vss {0.15f*cap_scale*wire_scale}
Cw_iref iref vss {0.15f*cap_scale*wire_scale}
.ends bias
