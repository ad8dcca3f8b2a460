.subckt tl_ackdrv ackc wack vrx vss vack vsack
* four stages tapered by about four from one C-element load to 0.8 pF of route
xn1 s1 ackc vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.14p as=0.14p pd=1.86u ps=1.86u
xp1 s1 ackc vrx vrx sg13_lv_pmos w=1.5u l=0.13u ad=0.29p as=0.29p pd=3.38u ps=3.38u

xn2 s2 s1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.29p as=0.58p pd=3.58u ps=7.16u
xp2 s2 s1 vrx vrx sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.58p as=1.16p pd=6.58u ps=13.16u

xn3 s3 s2 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=1.16p as=1.52p pd=14.32u ps=18.9u
xp3 s3 s2 vrx vrx sg13_lv_pmos w=24u l=0.13u ng=8 ad=2.32p as=2.9p pd=26.32u ps=32.9u

* The last stage swings the route with about 10 mA peaks, so it has its own supply pins. On
* the decoders' rails those peaks would move an idle input node against its ground.
xn4 wack s3 vsack vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=4.64p as=5.03p pd=53.6u ps=58.1u
xp4 wack s3 vack vack sg13_lv_pmos w=96u l=0.13u ng=24 ad=9.28p as=10.06p pd=101.6u ps=110.1u

* wiring estimate
c1 s1 vss 1f
c2 s2 vss 2f
c3 s3 vss 5f
c4 wack vss 10f
.ends
