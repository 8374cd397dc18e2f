* Charge pump

.subckt cp up upb dn dnb ibias icp vc vdd vss

* The sink copies the source. Between pulses the source's current runs into the sink
* through vd, whose mirror is diode-connected onto its gate gn, which holds through
* each pulse. The sink then takes the source's own current whatever the threshold
* offsets of either side, and only the steering switches and the copy's charge injection
* are left to match.

* P cascode gate
Nncas_bias vcp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA, ibias mirror 1:1
Npcas_bias vcp vcp vdd vdd pmos_lvt l=60n nfin=1 $ dense diode sets the P cascode gate

* P reference
* The bias block sinks 80 uA from icp, and the reference width gives 16 uA at the output.
* The reference sets I_CP, so it is split like the source.
Npref_sw pref_s vss vdd vdd pmos_lvt l=20n nfin=40 $ always-on, as the source's own
Rpref pref_s pref_src {1.67k*rspread}
Npref1 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref2 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref3 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref4 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref5 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref6 pref_m icp pref_src vdd pmos_lvt l=60n nfin=72 $ P mirror reference, one of six, 432 fins for 16 uA out
Npref_cas icp vcp pref_m vdd pmos_lvt l=60n nfin=240 $ P reference cascode, wide for a low Vgs

* source, always on
Npup_sw pup_s vss vdd vdd pmos_lvt l=20n nfin=8 $ always-on, keeps the 1:5 ratio to the reference
Rpup pup_s pup_src {7.5k*rspread}
Npup1 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup2 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup3 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup4 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup5 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup6 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup_cas pt vcp pup_m vdd pmos_lvt l=60n nfin=51 $ P output cascode, wide for a low Vgs

* source steering
Npv pt upb vc vdd pmos_lvt l=20n nfin=16 $ to vc during up, wide for the drop at 0.39 V
Npd pt up vd vdd pmos_lvt l=20n nfin=16 $ to the copy node otherwise, as Npv
Npv_dummy vc up vc vdd pmos_lvt l=20n nfin=8 $ half-size dummy takes the switch charge

* sink, always on
* The six instances of the sink are not matched to anything, but they share the held gate.
Nndn_cas nb ibias ndn_m vss nmos_lvt l=60n nfin=48 $ N output cascode, wide for a low Vgs
Nndn1 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn2 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn3 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn4 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn5 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn6 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Rndn ndn_src vss {7.5k*rspread}

* sink steering
Nnv vc dn nb vss nmos_lvt l=20n nfin=8 $ from vc during dn, about 10 mV drop
Nnd vd dnb nb vss nmos_lvt l=20n nfin=8 $ from the copy node otherwise, as Nnv
Nnv_dummy vc dnb vc vss nmos_lvt l=20n nfin=4 $ half-size dummy takes the switch charge

* copy control, closed only while up and dn are both low
Nidle_pu idle_m up vdd vdd pmos_lvt l=20n nfin=2 $ NOR of up and dn, stacked
Nidle_pd idle dn idle_m vdd pmos_lvt l=20n nfin=2 $ NOR of up and dn, stacked
Nidle_nu idle up vss vss nmos_lvt l=20n nfin=1 $ NOR of up and dn
Nidle_nd idle dn vss vss nmos_lvt l=20n nfin=1 $ NOR of up and dn
Nbusy_p busy idle vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nbusy_n busy idle vss vss nmos_lvt l=20n nfin=1 $ logic inverter

* copy switch and held gate
* Between pulses the sink is diode-connected through this switch, so gn settles where the
* sink takes the source's current. The capacitor is large against the switch's charge
* (under 0.5 mV a pulse at ss) and small enough that the copy settles in a few nanoseconds.
Ncopy_n vd idle gn vss nmos_lvt l=20n nfin=2 $ transmission gate, both halves equal to cancel feedthrough
Ncopy_p vd busy gn vdd pmos_lvt l=20n nfin=2 $ transmission gate, both halves equal to cancel feedthrough
Chold gn vss {200f*cspread}

* copy node capacitor
* While the first switch of a pulse is on and the keeper not yet, the other side's
* current lands on vd. On wire alone vd then swung far enough to bend the charge
* against the phase difference at ff, to a third of I_CP over about 10 ps of it.
Cvd vd vss {50f*cspread} $ 30 fF already made the charge linear at ff, 50 fF for margin

* copy node keeper
* While either side is on vc, the other would drive vd to a rail and drag the bias nodes
* through the mirrors' gate-drain capacitance. This follower holds vd at gn until the copy
* resumes, and its offset only moves vd while the copy switch is open.
Nkb kb ibias vss vss nmos_lvt l=60n nfin=4 $ 40 uA from ibias for the tail
Nkd kb kb vdd vdd pmos_lvt l=60n nfin=8 $ tail mirror diode
Nkt kt kb vdd vdd pmos_lvt l=60n nfin=8 $ 40 uA tail, covers the 16 uA either way
Nki1 km gn kt vdd pmos_lvt l=60n nfin=32 $ P input, since gn sits too low for an N pair at ss
Nki2 ko ko kt vdd pmos_lvt l=60n nfin=32 $ follower feedback side
Nkl1 km km vss vss nmos_lvt l=60n nfin=8 $ mirror load diode
Nkl2 ko km vss vss nmos_lvt l=60n nfin=8 $ mirror load output
Nkeep_n vd busy ko vss nmos_lvt l=20n nfin=8 $ keeper switch, on during pulses
Nkeep_p vd idle ko vdd pmos_lvt l=20n nfin=8 $ keeper switch, on during pulses

Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vc vc 0 {cwire}
Cw_vcp vcp 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_pref_s pref_s 0 {cwire}
Cw_pref_src pref_src 0 {cwire}
Cw_pref_m pref_m 0 {cwire}
Cw_pup_s pup_s 0 {cwire}
Cw_pup_src pup_src 0 {cwire}
Cw_pup_m pup_m 0 {cwire}
Cw_pt pt 0 {cwire}
Cw_vd vd 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_ndn_m ndn_m 0 {cwire}
Cw_ndn_src ndn_src 0 {cwire}
Cw_gn gn 0 {cwire}
Cw_idle idle 0 {cwire}
Cw_idle_m idle_m 0 {cwire}
Cw_busy busy 0 {cwire}
Cw_kb kb 0 {cwire}
Cw_kt kt 0 {cwire}
Cw_km km 0 {cwire}
Cw_ko ko 0 {cwire}
.ends cp
