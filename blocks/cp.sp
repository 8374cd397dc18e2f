* Charge pump

.subckt cp up upb dn dnb ibias vc vdd vss

* Every device carries its own threshold offset whatever its width, so each of the four devices
* that set the up to down ratio is built as six 16-fin instances, which average their offsets.
* The mirrors run near 0.17 uA a fin, in weak inversion, where they need little drain voltage,
* and 0.12 V of source degeneration takes the headroom this frees. The P reference and the
* ibias mirror move up and down together, so they stay single devices.

* P cascode gate
Nncas_bias vcp ibias vss vss nmos_lvt l=60n nfin=1 $ 10 uA, ibias mirror 1:1
Npcas_bias vcp vcp vdd vdd pmos_lvt l=60n nfin=1 $ dense diode sets the P cascode gate

* P reference
* The ibias pin loses about 5% to its leak, and the reference width restores 16 uA at the output.
Nnref_in vbp ibias vss vss nmos_lvt l=60n nfin=8 $ 80 uA from ibias, 8:1
Npref_sw pref_s vss vdd vdd pmos_lvt l=20n nfin=40 $ always-on replica of the up switch
Rpref pref_s pref_src {1.67k*rspread}
Npref pref_m vbp pref_src vdd pmos_lvt l=60n nfin=432 $ P mirror reference, 432 fins for 16 uA out
Npref_cas vbp vcp pref_m vdd pmos_lvt l=60n nfin=240 $ P reference cascode, wide for a low Vgs

* N reference fed from the P reference
Npfeed_sw pfeed_s vss vdd vdd pmos_lvt l=20n nfin=8 $ always-on replica of the up switch
Rpfeed pfeed_s pfeed_src {7.5k*rspread}
Npfeed1 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed2 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed3 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed4 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed5 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed6 pfeed_m vbp pfeed_src vdd pmos_lvt l=60n nfin=16 $ copy of the up output, one of six
Npfeed_cas vbn vcp pfeed_m vdd pmos_lvt l=60n nfin=51 $ cascode, drain near vmid like the output

* The N cascodes take their gate from ibias, a dense Vgs that leaves room for the N mirrors.
Nnref_cas vbn ibias nref_m vss nmos_lvt l=60n nfin=48 $ N reference cascode, gate on ibias
Nnref1 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Nnref2 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Nnref3 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Nnref4 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Nnref5 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Nnref6 nref_m vbn nref_src vss nmos_lvt l=60n nfin=16 $ N mirror reference 1:1, one of six
Rnref nref_src nref_s {7.5k*rspread}
Nnref_sw nref_s vdd vss vss nmos_lvt l=20n nfin=8 $ always-on replica of the down switch

* up output
Npup_sw pup_s upb vdd vdd pmos_lvt l=20n nfin=8 $ source switch, about 15 mV drop
Rpup pup_s pup_src {7.5k*rspread}
Npup1 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup2 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup3 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup4 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup5 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup6 pup_m vbp pup_src vdd pmos_lvt l=60n nfin=16 $ P mirror output, one of six
Npup_cas vc vcp pup_m vdd pmos_lvt l=60n nfin=51 $ P output cascode, wide for a low Vgs
Npup_dummy pup_s up pup_s vdd pmos_lvt l=20n nfin=4 $ half-size dummy takes the switch charge

* down output
Nndn_cas vc ibias ndn_m vss nmos_lvt l=60n nfin=48 $ N output cascode, wide for a low Vgs
Nndn1 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Nndn2 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Nndn3 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Nndn4 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Nndn5 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Nndn6 ndn_m vbn ndn_src vss nmos_lvt l=60n nfin=16 $ N mirror output, one of six
Rndn ndn_src ndn_s {7.5k*rspread}
Nndn_sw ndn_s dn vss vss nmos_lvt l=20n nfin=8 $ source switch, about 10 mV drop
Nndn_dummy ndn_s dnb ndn_s vss nmos_lvt l=20n nfin=4 $ half-size dummy takes the switch charge

Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vc vc 0 {cwire}
Cw_vcp vcp 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_pref_s pref_s 0 {cwire}
Cw_pref_src pref_src 0 {cwire}
Cw_pref_m pref_m 0 {cwire}
Cw_pfeed_s pfeed_s 0 {cwire}
Cw_pfeed_src pfeed_src 0 {cwire}
Cw_pfeed_m pfeed_m 0 {cwire}
Cw_nref_m nref_m 0 {cwire}
Cw_nref_src nref_src 0 {cwire}
Cw_nref_s nref_s 0 {cwire}
Cw_pup_s pup_s 0 {cwire}
Cw_pup_src pup_src 0 {cwire}
Cw_pup_m pup_m 0 {cwire}
Cw_ndn_m ndn_m 0 {cwire}
Cw_ndn_src ndn_src 0 {cwire}
Cw_ndn_s ndn_s 0 {cwire}
.ends cp
