* ORTAB start-up
.subckt ortab_startup vdd vss vg dead

* sense: a copy of the core current
* 1.2u/1u: W/L 1/5 of a branch source (36u/6u), about 1 uA at 27 C; the short L makes the
* copy rough, which a threshold detector tolerates, and the small gate area keeps its
* tunnelling current into vg near 1 pA
xms sn vg vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1

* reference sink, always on
* ten 0.15u/10u in series with their gates at vdd: about 0.2 uA over the corners,
* so sn rises once the core carries about 20% of its nominal current
xmk0 sn vdd k1 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk1 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk2 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk3 k3 vdd k4 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk4 k4 vdd k5 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk5 k5 vdd k6 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk6 k6 vdd k7 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk7 k7 vdd k8 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk8 k8 vdd k9 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmk9 k9 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* hold sn low through a fast supply ramp
* 10u x 10u MIM, about 150 fF: outweighs the charge that the sink's gates, tied to the
* rising vdd, couple into the stack
xcsn sn vss cap_cmim w=10u l=10u

* two inverters square up sn
* long L limits the crowbar current while sn crosses; the first one trips high (0.53-0.62
* of vdd over the corners), so sn, which a fast ramp still lifts, keeps the pull-down on.
* The first one's output is the port dead, high while the core is below its threshold. The
* logic reads it through one kit buffer, whose input adds about 2 fF to the 3 fF of the second
* inverter's gates: the long NMOS pulls it down a little slower, and no threshold moves
xmi1p dead sn vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmi1n dead sn vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xmi2p pdb dead vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmi2n pdb dead vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* pull-down on vg
* A PMOS: its gate goes to vdd above a source at vg, 0.4-0.5 V of reverse drive, which
* holds the leakage into vg to fA. An NMOS with its gate at 0 V leaks nA at 85 C.
* 1u/0.5u: tens of uA from vg = vdd, far above anything that holds vg up
xmpd vss pdb vg vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends ortab_startup
