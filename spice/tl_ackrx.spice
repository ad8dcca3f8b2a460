.subckt tl_ackrx wack ack vdd vss
* restoring pair at the sender end of the acknowledge route
xn1 mid wack vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xp1 mid wack vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
xn2 ack mid vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xp2 ack mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
* wiring estimate
cmid mid vss 1f
.ends
