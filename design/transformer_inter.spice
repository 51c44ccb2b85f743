* coupled windings, 0.5 ohm per nH in series and Q = 10 at 10 GHz each; halves of a tapped winding couple at 0.7
.subckt transformer_inter dp dn vdd gp gn ct vss

* primary, tapped; sized with the extracted cores so that S21 peaks at 10 GHz at every corner, and
* high enough above the power pair's small-signal gate capacitance that its growth with drive
* does not pull the driver's load off the carrier
Lpri_p dp pri_p_i 0.14606n
Rpri_p pri_p_i tap 0.12415
Rqpri_p dp tap 169.50
Lpri_n tap pri_n_i 0.14606n
Rpri_n pri_n_i dn 0.12415
Rqpri_n tap dn 169.50
Kpri Lpri_p Lpri_n 0.7

* secondary, tapped
Lsec_p gp sec_p_i 0.38971n
Rsec_p sec_p_i ct 0.3313
Rqsec_p gp ct 452.25
Lsec_n ct sec_n_i 0.38971n
Rsec_n sec_n_i gn 0.3313
Rqsec_n ct gn 452.25
Ksec Lsec_p Lsec_n 0.7

* coupling k = 0.75 between windings
Kps0 Lpri_p Lsec_p 0.6375
Kps1 Lpri_p Lsec_n 0.6375
Kps2 Lpri_n Lsec_p 0.6375
Kps3 Lpri_n Lsec_n 0.6375

* the pair capacitances tune both windings, so no tuning capacitor is placed

* feed line from the drain tap to the supply bus, about 450 um
Lfeed tap feed_i 0.45n
Rfeed feed_i vdd 0.225

* 2f0 trap: the drains' common mode sees L(1-k)/2 = 22 pH down to the tap, which this 3.1 pF
* (with the feed line beside it) brings to series resonance at 20 GHz; 2.5 ohm keeps it damped
Xtrap_c tap trap_m cap_cmim w=45.3u l=45.3u
Xtrap_r trap_m vss vss rppd w=80u l=0.5u b=0

* gate tap decoupling, damped
Xtap_c ct tap_m cap_cmim w=31.6u l=31.6u
Xtap_r tap_m vss vss rppd w=20u l=0.5u b=0

* gate damping, about 350 ohm a side. The power pair's loop goes unstable near 8.5 GHz with its
* neutralization 15 % under and near 10.5 GHz with it 10 % over, either side of the carrier, so
* only a broadband loss holds both; this one keeps K above 2 in both cases for about 2 dB of gain
Xdamp_p gp ct vss rppd w=2u l=2.43u b=0
Xdamp_n gn ct vss rppd w=2u l=2.43u b=0
.ends transformer_inter
