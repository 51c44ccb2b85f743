* on-chip supply decoupling, 80 pF in four damped branches
.subckt vdd_decap vdd vss

* each branch is 20 pF behind 20 ohm, so the four together give about 5 ohm against
* the 3.5 ohm characteristic impedance of 1 nH and 80 pF
Xc1 vdd m1 cap_cmim w=115u l=115u
Xr1 m1 vss vss rppd w=10u l=0.5u b=0
Xc2 vdd m2 cap_cmim w=115u l=115u
Xr2 m2 vss vss rppd w=10u l=0.5u b=0
Xc3 vdd m3 cap_cmim w=115u l=115u
Xr3 m3 vss vss rppd w=10u l=0.5u b=0
Xc4 vdd m4 cap_cmim w=115u l=115u
Xr4 m4 vss vss rppd w=10u l=0.5u b=0
.ends vdd_decap
