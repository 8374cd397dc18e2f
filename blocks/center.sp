* Centring transconductor and range flag
.subckt center vc vmid hold track ibias vt flag vdd vss

* hold and track control
* Hold has priority, so the transconductor never fights the preset.
Nhinvn holdb hold vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nhinvp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Ntnand1 trkb track tn vss nmos_lvt l=20n nfin=1 $ logic nand
Ntnand2 tn holdb vss vss nmos_lvt l=20n nfin=1 $ logic nand
Ntnand3 trkb track vdd vdd pmos_lvt l=20n nfin=1 $ logic nand
Ntnand4 trkb holdb vdd vdd pmos_lvt l=20n nfin=1 $ logic nand
Ntinvn trk trkb vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Ntinvp trk trkb vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter

* bias
* Two long copies of the ibias diode give about 0.65 uA at tt, which the PMOS diode
* divides among the tails.
Nbcopy_1 pbias ibias vss vss nmos_lvt l=2400n nfin=1 $ 0.33 uA copy of ibias at tt, one of two
Nbcopy_2 pbias ibias vss vss nmos_lvt l=2400n nfin=1 $ 0.33 uA copy of ibias at tt, one of two
Npdiode_1 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_2 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_3 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_4 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_5 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_6 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_7 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_8 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_9 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_10 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_11 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_12 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_13 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_14 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_15 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Npdiode_16 pbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ bias diode, 40 nA a fin, one of 16
Nnbsrc nbias pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA into the NMOS diode
Nnbdiode nbias nbias vss vss nmos_lvt l=100n nfin=1 $ NMOS bias diode for the upper comparator

* transconductor tail
Ntail_1 ts pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA tail at tt, one of four
Ntail_2 ts pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA tail at tt, one of four
Ntail_3 ts pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA tail at tt, one of four
Ntail_4 ts pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA tail at tt, one of four

* input pair
* Each side is split into 48 instances, so the pair gives about 4 mV (1 sigma) of the offset.
Nina_1 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_2 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_3 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_4 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_5 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_6 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_7 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_8 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_9 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_10 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_11 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_12 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_13 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_14 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_15 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_16 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_17 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_18 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_19 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_20 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_21 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_22 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_23 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_24 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_25 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_26 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_27 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_28 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_29 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_30 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_31 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_32 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_33 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_34 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_35 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_36 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_37 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_38 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_39 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_40 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_41 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_42 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_43 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_44 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_45 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_46 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_47 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Nina_48 da vmid ts vdd pmos_lvt l=100n nfin=1 $ vmid input, weak inversion, one of 48
Ninb_1 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_2 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_3 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_4 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_5 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_6 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_7 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_8 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_9 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_10 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_11 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_12 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_13 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_14 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_15 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_16 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_17 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_18 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_19 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_20 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_21 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_22 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_23 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_24 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_25 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_26 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_27 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_28 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_29 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_30 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_31 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_32 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_33 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_34 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_35 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_36 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_37 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_38 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_39 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_40 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_41 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_42 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_43 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_44 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_45 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_46 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_47 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48
Ninb_48 db vc ts vdd pmos_lvt l=100n nfin=1 $ vc input, weak inversion, one of 48

* vmid side: load diode and output sink
* The output devices carry 1/4 of the branch current, which sets gm_T for the
* centring loop's bandwidth. Both output mirrors drop 40 mV on their source resistors
* at balance, which halves their share of the offset and leaves vt its range at 0.665 V.
Nloada_1 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_2 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_3 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_4 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_5 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_6 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_7 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_8 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_9 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_10 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_11 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_12 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_13 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_14 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_15 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_16 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_17 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_18 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_19 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_20 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_21 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_22 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_23 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_24 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_25 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_26 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_27 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_28 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_29 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_30 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_31 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_32 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_33 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_34 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_35 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_36 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_37 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_38 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_39 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_40 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_41 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_42 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_43 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_44 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_45 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_46 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_47 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nloada_48 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 48
Nsinka_1 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_2 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_3 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_4 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_5 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_6 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_7 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_8 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_9 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_10 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_11 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_12 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_13 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_14 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_15 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_16 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_17 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_18 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_19 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_20 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_21 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_22 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_23 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_24 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_25 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_26 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_27 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_28 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_29 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_30 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_31 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_32 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_33 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_34 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_35 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_36 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_37 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_38 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_39 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_40 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_41 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_42 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_43 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_44 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_45 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_46 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_47 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Nsinka_48 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 48
Rsda sda vss {500k*rspread}
Rssa ssa vss {2meg*rspread}
Noffa da trkb vss vss nmos_lvt l=40n nfin=1 $ turns the sink off while not tracking, leaks 0.5% of the diode current

* vc side: degenerated load mirror into the PMOS diode, and output source
* The inner mirror drops 50 mV on its source resistors at balance, which cuts its
* share of the offset by half and leaves the pair headroom with the whole tail on one side.
Nloadb_1 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_2 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_3 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_4 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_5 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_6 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_7 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_8 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_9 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_10 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_11 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_12 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_13 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_14 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_15 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_16 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_17 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_18 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_19 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_20 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_21 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_22 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_23 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_24 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_25 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_26 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_27 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_28 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_29 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_30 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_31 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_32 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_33 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_34 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_35 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_36 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_37 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_38 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_39 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_40 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_41 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_42 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_43 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_44 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_45 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_46 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_47 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nloadb_48 db db sdb vss nmos_lvt l=400n nfin=1 $ load diode, one of 48
Nmirb_1 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_2 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_3 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_4 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_5 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_6 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_7 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_8 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_9 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_10 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_11 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_12 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_13 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_14 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_15 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_16 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_17 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_18 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_19 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_20 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_21 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_22 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_23 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_24 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_25 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_26 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_27 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_28 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_29 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_30 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_31 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_32 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_33 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_34 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_35 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_36 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_37 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_38 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_39 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_40 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_41 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_42 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_43 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_44 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_45 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_46 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_47 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Nmirb_48 pg db snb vss nmos_lvt l=400n nfin=1 $ inner mirror, one of 48
Rdb sdb vss {600k*rspread}
Rnb snb vss {600k*rspread}
Npdb_1 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_2 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_3 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_4 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_5 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_6 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_7 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_8 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_9 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_10 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_11 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_12 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_13 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_14 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_15 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_16 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_17 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_18 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_19 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_20 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_21 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_22 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_23 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_24 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_25 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_26 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_27 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_28 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_29 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_30 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_31 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_32 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_33 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_34 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_35 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_36 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_37 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_38 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_39 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_40 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_41 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_42 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_43 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_44 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_45 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_46 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_47 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Npdb_48 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 48
Nsrcb_1 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_2 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_3 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_4 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_5 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_6 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_7 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_8 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_9 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_10 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_11 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_12 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_13 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_14 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_15 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_16 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_17 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_18 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_19 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_20 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_21 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_22 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_23 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_24 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_25 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_26 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_27 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_28 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_29 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_30 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_31 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_32 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_33 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_34 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_35 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_36 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_37 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_38 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_39 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_40 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_41 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_42 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_43 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_44 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_45 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_46 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_47 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Nsrcb_48 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 48
Rspb vdd spb {500k*rspread}
Rssb vdd ssb {2meg*rspread}

* track switch
* While not tracking, the sink is off and the source lifts vo to vdd, so the switch
* sits with its gate at least vt below its source and leaks only picoamperes.
Ntrack vo trk vt vss nmos_lvt l=20n nfin=48 $ wide, so it passes the output current within 0.15 V of vdd at -40 C

* preset
* vt0 is the same share of the supply as vmid, 0.325 V at tt, where the ring bench runs
* its bands. The divider draws current only while hold is high, and
* otherwise its output rests at vdd, which keeps the hold switch's leakage down.
Rpretop vdd vp {40k*rspread}
Rprebot vp pe {32.7k*rspread}
Npreen pe hold vss vss nmos_lvt l=20n nfin=8 $ about 2 kohm on, trimmed out of Rprebot
Nhold vp hold vt vss nmos_lvt l=40n nfin=8 $ about 5 kohm on at vt0, small beside the divider

* integrating capacitor
Ct vt vss {80p*cspread}

* flag thresholds
* thl and thh lie at 0.30 and 0.755 of the supply. The lower comparator trips up to 35 mV
* under thl, and both flag edges stay at least 50 mV inside the output stage's range.
Rthtop vdd thh {294k*rspread}
Rthmid thh thl {546k*rspread}
Rthbot thl vss {360k*rspread}

* lower comparator, PMOS pair
Nclt cls pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA tail
Ncla_1 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncla_2 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncla_3 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncla_4 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncla_5 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncla_6 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 6
Nclb_1 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nclb_2 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nclb_3 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nclb_4 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nclb_5 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nclb_6 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 6
Ncll_1 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Ncll_2 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Ncll_3 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Ncll_4 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Ncll_5 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Ncll_6 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nclm_1 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclm_2 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclm_3 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclm_4 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclm_5 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclm_6 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nclg lowb clo vss vss nmos_lvt l=40n nfin=1 $ gain stage, low while vt is under thl
Nclc lowb pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA load

* upper comparator, NMOS pair
Ncht chs nbias vss vss nmos_lvt l=100n nfin=1 $ 40 nA tail
Ncha_1 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncha_2 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncha_3 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncha_4 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncha_5 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Ncha_6 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 6
Nchb_1 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchb_2 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchb_3 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchb_4 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchb_5 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchb_6 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 6
Nchl_1 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchl_2 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchl_3 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchl_4 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchl_5 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchl_6 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 6
Nchm_1 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchm_2 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchm_3 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchm_4 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchm_5 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchm_6 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 6
Nchg high cho vdd vdd pmos_lvt l=40n nfin=1 $ gain stage, high while vt is over thh
Nchc high nbias vss vss nmos_lvt l=100n nfin=1 $ 40 nA load

* flag logic
Nfinvn highb high vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nfinvp highb high vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nfnand1 flag highb fn vss nmos_lvt l=20n nfin=1 $ logic nand
Nfnand2 fn lowb vss vss nmos_lvt l=20n nfin=1 $ logic nand
Nfnand3 flag highb vdd vdd pmos_lvt l=20n nfin=1 $ logic nand
Nfnand4 flag lowb vdd vdd pmos_lvt l=20n nfin=1 $ logic nand

* wire load
Cw_vc vc 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_track track 0 {cwire}
Cw_ibias ibias 0 {cwire}
Cw_vt vt 0 {cwire}
Cw_flag flag 0 {cwire}
Cw_holdb holdb 0 {cwire}
Cw_trkb trkb 0 {cwire}
Cw_tn tn 0 {cwire}
Cw_trk trk 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_nbias nbias 0 {cwire}
Cw_ts ts 0 {cwire}
Cw_da da 0 {cwire}
Cw_sda sda 0 {cwire}
Cw_ssa ssa 0 {cwire}
Cw_spb spb 0 {cwire}
Cw_ssb ssb 0 {cwire}
Cw_db db 0 {cwire}
Cw_sdb sdb 0 {cwire}
Cw_snb snb 0 {cwire}
Cw_pg pg 0 {cwire}
Cw_vo vo 0 {cwire}
Cw_vp vp 0 {cwire}
Cw_pe pe 0 {cwire}
Cw_thh thh 0 {cwire}
Cw_thl thl 0 {cwire}
Cw_cls cls 0 {cwire}
Cw_clo clo 0 {cwire}
Cw_cld cld 0 {cwire}
Cw_lowb lowb 0 {cwire}
Cw_chs chs 0 {cwire}
Cw_cho cho 0 {cwire}
Cw_chd chd 0 {cwire}
Cw_high high 0 {cwire}
Cw_highb highb 0 {cwire}
Cw_fn fn 0 {cwire}
.ends center
