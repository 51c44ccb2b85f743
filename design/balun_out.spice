* coupled windings, 0.5 ohm per nH in series and Q = 10 at 10 GHz each; halves of a tapped winding couple at 0.7
.subckt balun_out dp dn vdd rf vss

* primary, tapped at vdd
Lpri_p dp pri_p_i 0.78529n
Rpri_p pri_p_i vdd 0.6675
Rqpri_p dp vdd 911.33
Lpri_n vdd pri_n_i 0.78529n
Rpri_n pri_n_i dn 0.6675
Rqpri_n vdd dn 911.33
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
.ends balun_out
