* Charge pump

.subckt cp up upb dn dnb icp vc vdd vss

* The sink copies the source. Between pulses the source's current runs into the sink
* through vd, whose mirror is diode-connected onto its gate gn, which holds through
* each pulse. The sink then takes the source's own current whatever the threshold
* offsets of either side, and only the steering switches and the copy's charge injection
* are left to match.

* P reference
* The bias block sinks icp, its copy of the ring's bias current, and the reference has four
* times the source's fins, so I_CP is a quarter of icp (16 uA at tt). The reference sets
* I_CP, so it is split like the source. The resistors drop 53 mV at 16 uA and 82 mV at
* 25 uA, which leaves the mirrors and cascodes saturated at 0.665 V and -40 C.
Npref_sw pref_s vss vdd vdd pmos_lvt l=20n nfin=64 $ always-on, four times the source's own
Rpref pref_s pref_src {825*rspread}
Npref1 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref2 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref3 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref4 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref5 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref6 pref_m icp pref_src vdd pmos_lvt l=60n nfin=64 $ P mirror reference, one of six, four times the source
Npref_cas icp vcp pref_m vdd pmos_lvt l=60n nfin=240 $ P reference cascode, four times the output's for equal Vgs

* cascode and keeper bias
* An eighth of icp runs through the N diode, which sets the N cascode gate, and a copy of
* it through the P diode, which sets the P cascode gate and the keeper's tail. Each diode's
* resistor drops what the pump's resistor on its side does, so the cascodes follow I_CP
* and leave the mirrors the same drain voltage from 11 to 25 uA.
Nbias_p bias_n icp bias_ps vdd pmos_lvt l=60n nfin=48 $ an eighth of the reference's fins for icp/8
Rbias_p vdd bias_ps {6.6k*rspread}
Nbias_nd bias_n bias_n bias_nds vss nmos_lvt l=60n nfin=4 $ dense diode, its Vgs above the cascode's leaves the sink its drain voltage
Rbias_nd bias_nds vss {4.4k*rspread}
Nbias_ns vcp bias_n bias_nss vss nmos_lvt l=60n nfin=4 $ equal to the N diode, copies icp/8 into the P diode
Rbias_ns bias_nss vss {4.4k*rspread}
Nbias_pd vcp vcp bias_pds vdd pmos_lvt l=60n nfin=4 $ dense diode, its Vsg above the cascode's leaves the source its drain voltage
Rbias_pd vdd bias_pds {6.6k*rspread}
Cbias_n bias_n vss {100f*cspread} $ holds the N cascode gate within 3 mV through a pulse, 76 mV bare
Cbias_p vcp vdd {100f*cspread} $ holds the P cascode gate within 7 mV through a pulse, 38 mV bare

* source, always on
Npup_sw pup_s vss vdd vdd pmos_lvt l=20n nfin=16 $ always-on, a quarter of the reference's, 16 fins for a 10 mV drop
Rpup pup_s pup_src {3.3k*rspread}
Npup1 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup2 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup3 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup4 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup5 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup6 pup_m icp pup_src vdd pmos_lvt l=60n nfin=16 $ sets I_CP against Npref, one of six
Npup_cas pt vcp pup_m vdd pmos_lvt l=60n nfin=60 $ P output cascode, a quarter of the reference's for equal Vgs

* source steering
Npv pt upb vc vdd pmos_lvt l=20n nfin=16 $ to vc during up, wide for the drop at 0.39 V
Npd pt up vd vdd pmos_lvt l=20n nfin=16 $ to the copy node otherwise, as Npv
Npv_dummy vc up vc vdd pmos_lvt l=20n nfin=8 $ half-size dummy takes the switch charge

* sink, always on
* The six instances of the sink are not matched to anything, but they share the held gate.
Nndn_cas nb bias_n ndn_m vss nmos_lvt l=60n nfin=48 $ N output cascode, wide for a low Vgs
Nndn1 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn2 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn3 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn4 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn5 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Nndn6 ndn_m gn ndn_src vss nmos_lvt l=60n nfin=16 $ sink mirror, one of six on the held gate
Rndn ndn_src vss {2.2k*rspread}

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
Nkt kt vcp vdd vdd pmos_lvt l=60n nfin=12 $ about 2.5 I_CP, covers I_CP either way; no resistor, for its drain voltage cold
Nki1 km gn kt vdd pmos_lvt l=60n nfin=64 $ P input, since gn sits too low for an N pair at ss; wide for a low Vsg cold
Nki2 ko ko kt vdd pmos_lvt l=60n nfin=64 $ follower feedback side, as Nki1
Nkl1 km km vss vss nmos_lvt l=60n nfin=8 $ mirror load diode
Nkl2 ko km vss vss nmos_lvt l=60n nfin=8 $ mirror load output
Nkeep_n vd busy ko vss nmos_lvt l=20n nfin=8 $ keeper switch, on during pulses
Nkeep_p vd idle ko vdd pmos_lvt l=20n nfin=8 $ keeper switch, on during pulses

Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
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
Cw_bias_n bias_n 0 {cwire}
Cw_bias_ps bias_ps 0 {cwire}
Cw_bias_nds bias_nds 0 {cwire}
Cw_bias_nss bias_nss 0 {cwire}
Cw_bias_pds bias_pds 0 {cwire}
Cw_kt kt 0 {cwire}
Cw_km km 0 {cwire}
Cw_ko ko 0 {cwire}
.ends cp
