* Behavioural phase detector and charge pump

* Two rising-edge flip-flops reset together after treset, as in a tri-state
* PFD, with hold keeping both in reset.
.subckt pfd_behavioural ref fb hold up upb dn dnb vdd vss treset=50p
Aadc [ref fb hold] [dref dfb dhold] pfd_behavioural_adc
Aup one dref nothing rst upd upbd pfd_behavioural_dff
Adn one dfb nothing rst dnd dnbd pfd_behavioural_dff
Aand [upd dnd] both pfd_behavioural_and
Aor [both dhold] rst pfd_behavioural_or
Aone one pfd_behavioural_one
Azero nothing pfd_behavioural_zero
Adac [upd upbd dnd dnbd] [up upb dn dnb] pfd_behavioural_dac
.model pfd_behavioural_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model pfd_behavioural_dff d_dff(clk_delay=1p set_delay=1p reset_delay={treset} ic=0 rise_delay=1p fall_delay=1p)
.model pfd_behavioural_and d_and(rise_delay=1p fall_delay=1p)
.model pfd_behavioural_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_behavioural_one d_pullup
.model pfd_behavioural_zero d_pulldown
.model pfd_behavioural_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.ends pfd_behavioural

* up sources icp into vc and dn sinks it, as in the transistor pump.
.subckt cp_behavioural up upb dn dnb vc vdd vss icp=16u
Bpump vss vc I = icp*(v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends cp_behavioural
