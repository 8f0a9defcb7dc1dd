* stand-in of laven_opamp for bench development, typed from the sizing study
.subckt laven_opamp inp inn out vdd vss
XMA1 vna vna vss vss sg13_hv_nmos w=4u l=2u ng=1
XMA2 pad vna nas vss sg13_hv_nmos w=16u l=2u ng=4
XMA3 pad pad vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMA4 vna pad vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMS1 pad st vss vss sg13_hv_nmos w=1u l=1u ng=1
XMS2 st vna vss vss sg13_hv_nmos w=2u l=1u ng=1
XMS3 st vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1
XMTP tailp pad vdd vdd sg13_hv_pmos w=40u l=2u ng=5
XMSW nsw vsw tailp vdd sg13_hv_pmos w=20u l=1u ng=4
XMNM1 nsw nsw vss vss sg13_hv_nmos w=8u l=2u ng=2
XMNM2 tailn nsw vss vss sg13_hv_nmos w=8u l=2u ng=2
XMNM3 px nsw vss vss sg13_hv_nmos w=8u l=2u ng=2
XMPX px px vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMPX1 a1 px vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMPX2 a2 px vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XMVS1 vs1 vs1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1
XMVS2 vsw vsw vs1 vdd sg13_hv_pmos w=10u l=1u ng=1
XMVS3 vsw vna vss vss sg13_hv_nmos w=4u l=2u ng=1
XMN1 a2 inp tailn vss sg13_hv_nmos w=40u l=0.6u ng=10
XMN2 a1 inn tailn vss sg13_hv_nmos w=40u l=0.6u ng=10
XMP1 b2 inp tailp vdd sg13_hv_pmos w=80u l=0.5u ng=20
XMP2 b1 inn tailp vdd sg13_hv_pmos w=80u l=0.5u ng=20
XMB1 nbb nba vss vss sg13_hv_nmos w=20u l=2u ng=1
XMB2 pbd nbb nba vss sg13_hv_nmos w=8u l=2u ng=1
XMB3 pbd pbd vdd vdd sg13_hv_pmos w=72u l=3u ng=1
XMB4 nbb pbd vdd vdd sg13_hv_pmos w=72u l=3u ng=1
XMBK nbb pad vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1
XMP3 a1 pbd vdd vdd sg13_hv_pmos w=360u l=3u ng=5
XMP4 a2 pbd vdd vdd sg13_hv_pmos w=360u l=3u ng=5
XMP5 lt vbpc a1 vdd sg13_hv_pmos w=160u l=2u ng=32
XMP6 gp vbpc a2 vdd sg13_hv_pmos w=160u l=2u ng=32
XMN5 lb vbnc b1 vss sg13_hv_nmos w=40u l=2u ng=8
XMN6 gn vbnc b2 vss sg13_hv_nmos w=40u l=2u ng=8
XMN3 b1 lb vss vss sg13_hv_nmos w=120u l=3u ng=24
XMN4 b2 lb vss vss sg13_hv_nmos w=120u l=3u ng=24
XMFP lb vabp lt vdd sg13_hv_pmos w=8u l=1u ng=2
XMFN lt vabn lb vss sg13_hv_nmos w=4u l=1u ng=2
XMABP gn vabp gp vdd sg13_hv_pmos w=8u l=1u ng=2
XMABN gp vabn gn vss sg13_hv_nmos w=4u l=1u ng=2
XMQP1 q1 q1 vdd vdd sg13_hv_pmos w=14.4u l=0.8u ng=1
XMQP2 vabp vabp q1 vdd sg13_hv_pmos w=1.3u l=1u ng=1
XMQPS vabp nbb2 vss vss sg13_hv_nmos w=4u l=2u ng=1
XMQN1 q2 q2 vss vss sg13_hv_nmos w=4.8u l=0.8u ng=1
XMQN2 vabn vabn q2 vss sg13_hv_nmos w=0.65u l=1u ng=1
XMQNS vabn pbd vdd vdd sg13_hv_pmos w=28.8u l=3u ng=1
XMBN nbb2 nbb2 vss vss sg13_hv_nmos w=4u l=2u ng=1
XMBNS nbb2 pbd vdd vdd sg13_hv_pmos w=28.8u l=3u ng=1
XMCP vbpc vbpc vdd vdd sg13_hv_pmos w=0.8u l=2u ng=1
XMCPS vbpc nbb2 vss vss sg13_hv_nmos w=4u l=2u ng=1
XMCN vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMCNS vbnc pbd vdd vdd sg13_hv_pmos w=28.8u l=3u ng=1
XMOP out gp vdd vdd sg13_hv_pmos w=640u l=0.8u ng=64
XMON out gn vss vss sg13_hv_nmos w=213u l=0.8u ng=40
XRA nas vss vss rppd w=0.5e-6 l=5.385e-05 b=0 m=1
XRB nba vss vss rppd w=0.5e-6 l=0.0002885 b=0 m=1
XCMN out b2 cap_cmim w=49e-6 l=49e-6 m=1
XCMP out a2 cap_cmim w=16.33e-6 l=16.33e-6 m=1
.ends laven_opamp
