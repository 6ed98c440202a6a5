* Activity hold
* bias is not used: the timers are resistors on MOS capacitors, so they track res_scale alone.
.subckt activity_hold q_even q_odd enable run_hold vdd vss bias

* decision complements, minimum size
Ninv_even_p even_b q_even vdd vdd pmos_lvt l=20n nfin=1
Ninv_even_n even_b q_even vss vss nmos_lvt l=20n nfin=1
Ninv_odd_p odd_b q_odd vdd vdd pmos_lvt l=20n nfin=1
Ninv_odd_n odd_b q_odd vss vss nmos_lvt l=20n nfin=1

* equal decisions, low from a transition until the next decision
* A gate drives the reset device, because a stack of two on the timer shared its inner node's charge
* with the timer and moved the latency by 87 ps between the two idle levels.
Npass_odd_n equal q_odd q_even vss nmos_lvt l=20n nfin=1
Npass_odd_p equal q_odd even_b vdd pmos_lvt l=20n nfin=1
Npass_odd_b_n equal odd_b even_b vss nmos_lvt l=20n nfin=1
Npass_odd_b_p equal odd_b q_even vdd pmos_lvt l=20n nfin=1

* idle timer, recharged while the decisions differ, 6 fins to recharge within a UI
Nreset idle_timer equal vdd vdd pmos_lvt l=20n nfin=6

* held at vdd while disabled, weak against 265 kohm
Ndisable idle_timer enable vdd vdd pmos_lvt l=20n nfin=1

* run length, about nine bits from the next decision to half the supply
* Each MOS capacitor's drain has a net of its own, because with drain and source on the rail the
* bench's operating point failed on a singular matrix at the device's inner node.
Ridle idle_timer vss {265k*res_scale}
Ncap_idle idle_cap idle_timer vss vss nmos_lvt l=20n nfin=32

* idle found, minimum size
Ninv_idle_p idle idle_timer vdd vdd pmos_lvt l=20n nfin=1
Ninv_idle_n idle idle_timer vss vss nmos_lvt l=20n nfin=1

* release timer, set at once by an idle and released about 1.5 ns after it ends
Nset release_timer idle vss vss nmos_lvt l=20n nfin=2
Rrelease vdd release_timer {650k*res_scale}
Ncap_release release_cap release_timer vdd vdd pmos_lvt l=20n nfin=40

* output to tap_mux and the logic, 2 fins for the wire
Nout_p run_hold release_timer vdd vdd pmos_lvt l=20n nfin=2
Nout_n run_hold release_timer vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_even_b even_b vss {0.15f*wire_scale*cap_scale}
Cw_odd_b odd_b vss {0.15f*wire_scale*cap_scale}
Cw_equal equal vss {0.15f*wire_scale*cap_scale}
Cw_idle_timer idle_timer vss {0.15f*wire_scale*cap_scale}
Cw_idle_cap idle_cap vss {0.15f*wire_scale*cap_scale}
Cw_idle idle vss {0.15f*wire_scale*cap_scale}
Cw_release_timer release_timer vss {0.15f*wire_scale*cap_scale}
Cw_release_cap release_cap vss {0.15f*wire_scale*cap_scale}
.ends activity_hold
