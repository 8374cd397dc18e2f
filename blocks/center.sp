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
* Each side is split into 40 instances, so the pair gives about 5 mV (1 sigma) of the offset.
* The long devices raise the tail node, which leaves the vc side its drain voltage
* above the inner mirror's 150 mV drop at ss.
Nina_1 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_2 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_3 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_4 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_5 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_6 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_7 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_8 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_9 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_10 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_11 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_12 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_13 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_14 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_15 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_16 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_17 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_18 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_19 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_20 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_21 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_22 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_23 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_24 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_25 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_26 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_27 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_28 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_29 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_30 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_31 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_32 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_33 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_34 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_35 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_36 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_37 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_38 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_39 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Nina_40 da vmid ts vdd pmos_lvt l=1000n nfin=1 $ vmid input, weak inversion, one of 40
Ninb_1 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_2 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_3 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_4 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_5 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_6 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_7 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_8 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_9 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_10 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_11 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_12 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_13 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_14 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_15 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_16 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_17 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_18 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_19 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_20 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_21 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_22 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_23 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_24 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_25 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_26 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_27 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_28 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_29 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_30 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_31 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_32 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_33 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_34 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_35 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_36 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_37 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_38 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_39 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40
Ninb_40 db vc ts vdd pmos_lvt l=1000n nfin=1 $ vc input, weak inversion, one of 40

* vmid side: load diode and output sink
* The output devices carry 1/4 of the branch current, which sets gm_T for the
* centring loop's bandwidth. This mirror drops 60 mV on its source resistors at
* balance, which cuts its share of the offset and still leaves the range end
* 60 mV under the lower flag at ss.
Nloada_1 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_2 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_3 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_4 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_5 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_6 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_7 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_8 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_9 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_10 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_11 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nloada_12 da da sda vss nmos_lvt l=1000n nfin=4 $ load diode, one of 12
Nsinka_1 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_2 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_3 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_4 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_5 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_6 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_7 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_8 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_9 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_10 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_11 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Nsinka_12 vo da ssa vss nmos_lvt l=1000n nfin=1 $ output sink at 1/4, one of 12
Rsda sda vss {750k*rspread}
Rssa ssa vss {3meg*rspread}
Noffa da trkb vss vss nmos_lvt l=40n nfin=1 $ turns the sink off while not tracking, leaks 0.5% of the diode current

* vc side: degenerated load mirror into the PMOS diode, and output source
* The inner mirror drops 150 mV on its source resistors at balance, which cuts its
* share of the offset to about a quarter. Four fins a device keep db low enough
* for the pair's drain at ss.
Nloadb_1 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_2 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_3 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_4 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_5 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_6 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_7 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_8 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_9 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_10 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_11 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nloadb_12 db db sdb vss nmos_lvt l=400n nfin=4 $ load diode, one of 12
Nmirb_1 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_2 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_3 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_4 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_5 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_6 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_7 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_8 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_9 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_10 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_11 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Nmirb_12 pg db snb vss nmos_lvt l=400n nfin=4 $ inner mirror, one of 12
Rdb sdb vss {1.8meg*rspread}
Rnb snb vss {1.8meg*rspread}
* The PMOS mirror keeps a 40 mV drop, since the upper range end has no more
* headroom at ff, so it takes 18 instances a side instead.
Npdb_1 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_2 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_3 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_4 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_5 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_6 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_7 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_8 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_9 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_10 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_11 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_12 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_13 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_14 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_15 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_16 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_17 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Npdb_18 pg pg spb vdd pmos_lvt l=1000n nfin=4 $ PMOS diode, one of 18
Nsrcb_1 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_2 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_3 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_4 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_5 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_6 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_7 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_8 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_9 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_10 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_11 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_12 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_13 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_14 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_15 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_16 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_17 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
Nsrcb_18 vo pg ssb vdd pmos_lvt l=1000n nfin=1 $ output source at 1/4, one of 18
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
Ncla_1 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 3
Ncla_2 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 3
Ncla_3 clo vt cls vdd pmos_lvt l=100n nfin=1 $ vt input, one of 3
Nclb_1 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 3
Nclb_2 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 3
Nclb_3 cld thl cls vdd pmos_lvt l=100n nfin=1 $ threshold input, one of 3
Ncll_1 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Ncll_2 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Ncll_3 cld cld vss vss nmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Nclm_1 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 3
Nclm_2 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 3
Nclm_3 clo cld vss vss nmos_lvt l=100n nfin=1 $ mirror output, one of 3
Nclg lowb clo vss vss nmos_lvt l=40n nfin=1 $ gain stage, low while vt is under thl
Nclc lowb pbias vdd vdd pmos_lvt l=100n nfin=1 $ 40 nA load

* upper comparator, NMOS pair
Ncht chs nbias vss vss nmos_lvt l=100n nfin=1 $ 40 nA tail
Ncha_1 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 3
Ncha_2 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 3
Ncha_3 cho vt chs vss nmos_lvt l=100n nfin=1 $ vt input, one of 3
Nchb_1 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 3
Nchb_2 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 3
Nchb_3 chd thh chs vss nmos_lvt l=100n nfin=1 $ threshold input, one of 3
Nchl_1 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Nchl_2 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Nchl_3 chd chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror diode, one of 3
Nchm_1 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 3
Nchm_2 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 3
Nchm_3 cho chd vdd vdd pmos_lvt l=100n nfin=1 $ mirror output, one of 3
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
