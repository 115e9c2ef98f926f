* Units as a layout extraction writes them, drain and source swapped on every second unit,
* with an end dummy and two rppd dummies
.subckt pufica_core inp inn ref out suma sumb vbt vss tap10 tap20 fbg
X0 suma inp s1 vss sg13_hv_nmos w=15u l=3u
X1 s1 inp suma vss sg13_hv_nmos w=15u l=3u
X2 sumb inn s2 vss sg13_hv_nmos w=15u l=3u
X3 s2 inn sumb vss sg13_hv_nmos w=15u l=3u
X4 sumb fbg s3 vss sg13_hv_nmos w=15u l=3u
X5 s4 ref suma vss sg13_hv_nmos w=15u l=3u
X6 s1 vbt vss vss sg13_hv_nmos w=15u l=4u
X7 vss vbt s2 vss sg13_hv_nmos w=15u l=4u
X8 s3 vbt vss vss sg13_hv_nmos w=15u
+ l=4u
X9 vss vbt s4 vss sg13_hv_nmos w=15u l=4u
X10 vss vss vss vss sg13_hv_nmos w=15u l=3u
X11 s1 net_1 vss rppd w=2u l=7.5u
X12 net_1 s2 vss rppd w=2u l=7.5u
X13 s3 net_2 vss rppd w=2u l=7.5u
X14 net_2 s4 vss rppd w=2u l=7.5u
X15 out net_3 vss rppd w=4u l=11.6u
X16 net_3 tap10 vss rppd w=4u l=19.2u
X17 tap20 tap10 vss rppd w=4u l=19.2u
X18 ref tap20 vss rppd w=4u l=19.2u
X19 vss vss vss rppd w=4u l=19.2u
X20 vss vss vss rppd w=2u l=7.5u
.ends
