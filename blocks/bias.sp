* bias: the cmlmux's tail bias (tickcleantx: architecture, Blocks; design review R7, R11).
* iref (100 uA from the bench, into the pin) is forced, by KCL, through a 1/80 replica of the
* cmlmux's on-state half: replica data devices (gate at vdda, as the on-side data gate at vddd)
* over replica tails (gate vbn), built of the same unit fins. An OTA drives vbn until the replica
* carries iref with its drain near the cmlmux's out-low level (vt = 0.714 vdda): vbn is whatever
* gate voltage makes the tail stacks carry 6.25 uA a fin at the stack's own Vds. The OTA's offset
* only moves the replica's drain (a small Vds change of the data device), not the current.
* vbn is low impedance and decoupled. The OTA was sized to source two clocked tails' gate charge
* (~0.25 mA at 8 GHz, design review R11); the output mux's tail is now static (R19), so that
* charge is gone and the OTA keeps its sizes with room to spare.
.subckt bias iref vbn vdda vss
* ---- replica of one on-state half at 1/80: 16 two-high tail stacks, 6 one-fin data devices ----
* Each tail stack is one fin over one fin, as the cmlmux's stacks are 20 fins over 20, and every
* device is its own line, so the 10 mV per-line mismatch averages over 32 tail devices
* (a stack also halves each device's share, and it needs more overdrive, so less gm per mA).
Nrd1 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrd2 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrd3 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrd4 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrd5 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrd6 iref vdda xr vss nmos_lvt l=20n nfin=1
Nrt01 xr vbn xs01 vss nmos_lvt l=20n nfin=1
Nrs01 xs01 vbn vss vss nmos_lvt l=20n nfin=1
Nrt02 xr vbn xs02 vss nmos_lvt l=20n nfin=1
Nrs02 xs02 vbn vss vss nmos_lvt l=20n nfin=1
Nrt03 xr vbn xs03 vss nmos_lvt l=20n nfin=1
Nrs03 xs03 vbn vss vss nmos_lvt l=20n nfin=1
Nrt04 xr vbn xs04 vss nmos_lvt l=20n nfin=1
Nrs04 xs04 vbn vss vss nmos_lvt l=20n nfin=1
Nrt05 xr vbn xs05 vss nmos_lvt l=20n nfin=1
Nrs05 xs05 vbn vss vss nmos_lvt l=20n nfin=1
Nrt06 xr vbn xs06 vss nmos_lvt l=20n nfin=1
Nrs06 xs06 vbn vss vss nmos_lvt l=20n nfin=1
Nrt07 xr vbn xs07 vss nmos_lvt l=20n nfin=1
Nrs07 xs07 vbn vss vss nmos_lvt l=20n nfin=1
Nrt08 xr vbn xs08 vss nmos_lvt l=20n nfin=1
Nrs08 xs08 vbn vss vss nmos_lvt l=20n nfin=1
Nrt09 xr vbn xs09 vss nmos_lvt l=20n nfin=1
Nrs09 xs09 vbn vss vss nmos_lvt l=20n nfin=1
Nrt10 xr vbn xs10 vss nmos_lvt l=20n nfin=1
Nrs10 xs10 vbn vss vss nmos_lvt l=20n nfin=1
Nrt11 xr vbn xs11 vss nmos_lvt l=20n nfin=1
Nrs11 xs11 vbn vss vss nmos_lvt l=20n nfin=1
Nrt12 xr vbn xs12 vss nmos_lvt l=20n nfin=1
Nrs12 xs12 vbn vss vss nmos_lvt l=20n nfin=1
Nrt13 xr vbn xs13 vss nmos_lvt l=20n nfin=1
Nrs13 xs13 vbn vss vss nmos_lvt l=20n nfin=1
Nrt14 xr vbn xs14 vss nmos_lvt l=20n nfin=1
Nrs14 xs14 vbn vss vss nmos_lvt l=20n nfin=1
Nrt15 xr vbn xs15 vss nmos_lvt l=20n nfin=1
Nrs15 xs15 vbn vss vss nmos_lvt l=20n nfin=1
Nrt16 xr vbn xs16 vss nmos_lvt l=20n nfin=1
Nrs16 xs16 vbn vss vss nmos_lvt l=20n nfin=1
* ---- target for the replica's drain: out low = vdda - 8 mA*(R||50) ~ 0.71 vdda -----------------
Rt1 vdda vt {2k*res_scale}
Rt2 vt vss {5k*res_scale}
* ---- OTA: vbn rises when iref's node rises (replica carrying less than iref) --------------------
* OTA tail reference: ~50 uA through 5 kohm into a 4-fin diode
Rb vdda nb {5k*res_scale}
Nb nb nb vss vss nmos_lvt l=20n nfin=4
* OTA tail x12: ~0.6 mA (sized for the clocked tails' gate charge of R11)
Not ts nb vss vss nmos_lvt l=20n nfin=12 m=4
* input pair, 64 fins each: Vgs ~0.33 V at 0.3 mA, leaving ~0.15 V on the OTA tail
N1 m iref ts vss nmos_lvt l=20n nfin=16 m=4
N2 vbn vt ts vss nmos_lvt l=20n nfin=16 m=4
* pmos mirror load, 40 : 80 fins: the output side can source up to twice the input side's
* current (~1.2 mA at tt), so vbn holds at ss_hot (0.52 V, 0.14 V below vdda) under a load
* step; the ratio's systematic offset only moves the replica's drain
Np1 m m vdda vdda pmos_lvt l=20n nfin=10 m=4
Np2 vbn m vdda vdda pmos_lvt l=20n nfin=10 m=8
* vbn now carries only the static tail's gate (R19) and its coupling from the tail's drain.
* 5 pF, sized with the zero below: the loop's phase margin is 67-79 degrees over the four
* corners, and under the lane's supply noise vbn's ripple moves the tail by at most 0.1 mA pp
* (gm x ripple), no more than the former 20 pF let through; 2 pF let 0.18 mA through at ff_cold
Cvbn vbn vss {5p*cap_scale}
* loop zero: iref and vbn are both high-impedance nodes (the reference into the replica's
* cascode), so the loop needs a zero. It sits on iref, because a resistor under Cvbn would pass
* the tail's 8 GHz coupling onto vbn; no DC flows in it, so the replica still carries iref
Rzero iref izero {2k*res_scale}
Czero izero vss {1p*cap_scale}
* wire loads
Cw_iref iref vss {0.15f*cap_scale*wire_scale}
Cw_vbn vbn vss {0.15f*cap_scale*wire_scale}
Cw_xr xr vss {0.15f*cap_scale*wire_scale}
Cw_vt vt vss {0.15f*cap_scale*wire_scale}
Cw_nb nb vss {0.15f*cap_scale*wire_scale}
Cw_ts ts vss {0.15f*cap_scale*wire_scale}
Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_izero izero vss {0.15f*cap_scale*wire_scale}
.ends bias
