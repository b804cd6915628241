.subckt blanking setp setn blkpb blknb vdd vss

* POSITIVE DETECTION TIMER, BLOCKS THE NEGATIVE DETECTOR
* The detection empties xp; once it ends, xp recharges through the rppd and blknb rises
* when the trip inverter passes its midpoint, a ratio of like devices near 0.52 of vdd.
* The nmos gate on xp takes charge only above its threshold, so a slow corner, whose trip
* inverter lags most, has less charge to deliver before the trip.
XMdp xp setp vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; empties xp within 100 ps at ss
XRp vdd xp vss rppd w=0.5u l=8.2u ; about 4.3 kohm recharge
XCp xp vss cap_cmim w=3u l=3u ; 14 fF timing cap
XKp vss xp vss vss sg13_lv_nmos w=4u l=1u ng=1 ; gate cap above threshold, lag compensation
XMtpp tp xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; trip inverter, p to n 2
XMtpn tp xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; trip inverter, p to n 2
XMopp blknb tp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; output, same ratio as the trip
XMopn blknb tp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; output, same ratio as the trip

* NEGATIVE DETECTION TIMER, BLOCKS THE POSITIVE DETECTOR
XMdn xn setn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; as the positive side
XRn vdd xn vss rppd w=0.5u l=8.2u ; as the positive side
XCn xn vss cap_cmim w=3u l=3u ; as the positive side
XKn vss xn vss vss sg13_lv_nmos w=4u l=1u ng=1 ; as the positive side
XMtnp tn xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMtnn tn xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side
XMonp blkpb tn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMonn blkpb tn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side

.ends blanking
