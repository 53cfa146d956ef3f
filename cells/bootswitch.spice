* Clock-boosted NMOS sampling switch

.subckt bootswitch a b phi phi_b vdd vss

* main switch
xsw a gate b vss sg13_lv_nmos w=2u l=0.13u ng=1

* boost capacitor, 80 fF against about 10 fF on the gate node, charged to vdd while phi is low
xcb top bottom cap_cmim w=7.3u l=7.3u
xcharge top gate vdd top sg13_lv_pmos w=0.5u l=0.13u ng=1
xbottom bottom phi_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* The capacitor keeps the floating bottom plate from dipping below ground when the top plate
* first charges the gate, which would overstress xkick.
xsteady bottom vss cap_cmim w=5.5u l=5.5u

* gate pull-down, cascoded so that no device sees the boosted gate against ground
xcascode gate vdd mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdown mid phi_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* top plate onto the gate while phi is high
xpass top hold gate top sg13_lv_pmos w=1u l=0.13u ng=1
xrelease top gate hold top sg13_lv_pmos w=0.15u l=0.13u ng=1
xtrack hold gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkick hold phi bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The edge of phi_b is coupled onto hold. It starts the turn-on before the pull-down of the
* bottom plate lets go, and it lifts hold at turn-off so that xpass opens before the gate falls.
xnudge hold phi_b cap_cmim w=1.2u l=1.2u

* The bottom plate follows a through a long, narrow device, so the gate climbs from vdd to
* v(a) + vdd over about 3 ns and a plate left at vrefn keeps pace through the main switch
* (gate to plate stays near 0.8 V).
xfollow a gate bottom vss sg13_lv_nmos w=0.3u l=1u ng=1

.ends bootswitch

* Boost generator shared by several switches on one input node
* Every device and capacitor is the bootswitch's own, scaled by the number of switches, so the
* gate line sees the same ratio of boost to load capacitance and rises at the same rate. The
* switches (NMOS 2/0.13 um from a to their plates) are placed in the parent cell.
.subckt bootgate a gate phi phi_b vdd vss switches=1

* boost capacitor, 80 fF a switch, and the ground capacitor of the bottom plate, 45 fF a switch
xcb top bottom cap_cmim w={7.3u*sqrt(switches)} l={7.3u*sqrt(switches)}
xsteady bottom vss cap_cmim w={5.5u*sqrt(switches)} l={5.5u*sqrt(switches)}
xcharge top gate vdd top sg13_lv_pmos w={0.5u*switches} l=0.13u ng={switches}
xbottom bottom phi_b vss vss sg13_lv_nmos w={0.5u*switches} l=0.13u ng={switches}

* cascoded gate pull-down
xcascode gate vdd mid vss sg13_lv_nmos w={0.5u*switches} l=0.13u ng={switches}
xdown mid phi_b vss vss sg13_lv_nmos w={0.5u*switches} l=0.13u ng={switches}

* top plate onto the gate line
xpass top hold gate top sg13_lv_pmos w={1u*switches} l=0.13u ng={switches}
xrelease top gate hold top sg13_lv_pmos w={0.15u*switches} l=0.13u ng={switches}
xtrack hold gate bottom vss sg13_lv_nmos w={0.5u*switches} l=0.13u ng={switches}
xkick hold phi bottom vss sg13_lv_nmos w={0.5u*switches} l=0.13u ng={switches}
xnudge hold phi_b cap_cmim w={1.2u*sqrt(switches)} l={1.2u*sqrt(switches)}

* slow follower of a, which limits the rise of the gate line to that of the plates
xfollow a gate bottom vss sg13_lv_nmos w={0.3u*switches} l=1u ng={switches}

.ends bootgate

* The two sizes drawn in integrator 1, written out because LVS can't evaluate the expressions above.
* Every size is bootgate's at switches=8 and switches=2, capacitor sides to 5 nm, in fingers of up
* to 4 um as drawn.
.subckt bootgate8 a gate phi phi_b vdd vss
xcb top bottom cap_cmim w=20.65u l=20.65u
xsteady bottom vss cap_cmim w=15.555u l=15.555u
xcharge top gate vdd top sg13_lv_pmos w=4u l=0.13u ng=1
xbottom bottom phi_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcascode gate vdd mid vss sg13_lv_nmos w=4u l=0.13u ng=1
xdown mid phi_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xpass top hold gate top sg13_lv_pmos w=8u l=0.13u ng=2
xrelease top gate hold top sg13_lv_pmos w=1.2u l=0.13u ng=1
xtrack hold gate bottom vss sg13_lv_nmos w=4u l=0.13u ng=1
xkick hold phi bottom vss sg13_lv_nmos w=4u l=0.13u ng=1
xnudge hold phi_b cap_cmim w=3.395u l=3.395u
xfollow a gate bottom vss sg13_lv_nmos w=2.4u l=1u ng=1
.ends bootgate8

.subckt bootgate2 a gate phi phi_b vdd vss
xcb top bottom cap_cmim w=10.325u l=10.325u
xsteady bottom vss cap_cmim w=7.78u l=7.78u
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1
xbottom bottom phi_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcascode gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xdown mid phi_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpass top hold gate top sg13_lv_pmos w=2u l=0.13u ng=1
xrelease top gate hold top sg13_lv_pmos w=0.3u l=0.13u ng=1
xtrack hold gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
xkick hold phi bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
xnudge hold phi_b cap_cmim w=1.695u l=1.695u
xfollow a gate bottom vss sg13_lv_nmos w=0.6u l=1u ng=1
.ends bootgate2
