* coupled windings, 0.5 ohm per nH in series and Q = 10 at 10 GHz each; halves of a tapped winding couple at 0.7
.subckt balun_out dp dn vdd rf vss

* primary, tapped
Lpri_p dp pri_p_i 0.78529n
Rpri_p pri_p_i tap 0.6675
Rqpri_p dp tap 911.33
Lpri_n tap pri_n_i 0.78529n
Rpri_n pri_n_i dn 0.6675
Rqpri_n tap dn 911.33
Kpri Lpri_p Lpri_n 0.7

* secondary, rf to vss
Lsec rf sec_i 1.273n
Rsec sec_i vss 0.6365
Rqsec rf vss 869

* coupling k = 0.75 between windings
Kps0 Lpri_p Lsec 0.6915
Kps1 Lpri_n Lsec 0.6915

* tuning
Xtune_pri dp dn cap_cmim w=6.870u l=6.870u
Xtune_sec rf vss cap_cmim w=14.523u l=14.523u

* feed line from the drain tap to the supply bus, about 450 um
Lfeed tap feed_i 0.45n
Rfeed feed_i vdd 0.225

* 2f0 trap: the drains' common mode sees L(1-k)/2 = 0.12 nH down to the tap, which this 0.66 pF
* (with the feed line beside it) brings to series resonance at 20 GHz; 2.5 ohm keeps it damped
Xtrap_c tap trap_m cap_cmim w=21u l=21u
Xtrap_r trap_m vss vss rppd w=80u l=0.5u b=0
.ends balun_out
