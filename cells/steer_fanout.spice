* steer_fanout

.subckt steer_fanout VDD VSS vg vgo vgr vcn tailb icopy irep IOUT[3] IOUT[2] IOUT[1] IOUT[0]

* pair B tail
xtail1 tail_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xtail2 tail_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xtail3 tail_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xtail4 tail_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xtail_cascode tailb vcn tail_drain VSS sg13_hv_nmos w=80u l=1u ng=8

* copy for the settling detector
* eight units against the replica's eight hold the pair to about 1.1% at
* code 0, where both run in weak inversion
xcopy1 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy2 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy3 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy4 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy5 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy6 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy7 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy8 copy_drain vg VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy_cascode icopy vcn copy_drain VSS sg13_hv_nmos w=80u l=1u ng=8

* output gate line
xline vg vgo VSS rppd w=0.5u l=96u
xwire_vgo vgo VSS cparasitic c=200f

* output 3
xsink3a sink3 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink3b sink3 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink3c sink3 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink3d sink3 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcascode3 IOUT[3] vcn sink3 VSS sg13_hv_nmos w=80u l=1u ng=8

* output 2
xsink2a sink2 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink2b sink2 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink2c sink2 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink2d sink2 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcascode2 IOUT[2] vcn sink2 VSS sg13_hv_nmos w=80u l=1u ng=8

* output 1
xsink1a sink1 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink1b sink1 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink1c sink1 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink1d sink1 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcascode1 IOUT[1] vcn sink1 VSS sg13_hv_nmos w=80u l=1u ng=8

* output 0
xsink0a sink0 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink0b sink0 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink0c sink0 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xsink0d sink0 vgo VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcascode0 IOUT[0] vcn sink0 VSS sg13_hv_nmos w=80u l=1u ng=8

* lagging replica
* The replica gate is fed through a further resistor so that it trails the
* outputs by about half the line time constant and trips the detector late.
xreplica_line vgo vgr VSS rppd w=0.5u l=192u
xreplica1 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica2 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica3 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica4 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica5 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica6 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica7 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica8 replica_drain vgr VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xreplica_cascode irep vcn replica_drain VSS sg13_hv_nmos w=80u l=1u ng=8

.ends steer_fanout
