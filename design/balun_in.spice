* coupled windings, 0.5 ohm per nH in series and Q = 10 at 10 GHz each; halves of a tapped winding couple at 0.7
.subckt balun_in rf gp gn ct vss

* primary, rf to vss
Lpri rf pri_i 0.1961n
Rpri pri_i vss 0.09805
Rqpri rf vss 133.87

* secondary, tapped
Lsec_p gp sec_p_i 0.35294n
Rsec_p sec_p_i ct 0.3
Rqsec_p gp ct 409.58
Lsec_n ct sec_n_i 0.35294n
Rsec_n sec_n_i gn 0.3
Rqsec_n ct gn 409.58
Ksec Lsec_p Lsec_n 0.7

* coupling k = 0.75 between windings
Kps0 Lpri Lsec_p 0.6915
Kps1 Lpri Lsec_n 0.6915

* tuning; the secondary's capacitor centres the match at 10 GHz on the extracted driver
Xtune_pri rf vss cap_cmim w=12.839u l=12.839u
Xtune_sec gp gn cap_cmim w=7.5u l=7.5u

* gate tap decoupling, damped
Xtap_c ct tap_m cap_cmim w=31.6u l=31.6u
Xtap_r tap_m vss vss rppd w=20u l=0.5u b=0
.ends balun_in
