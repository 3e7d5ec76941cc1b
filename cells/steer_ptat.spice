.subckt steer_ptat VDD VSS pd pdb bg t0 isnk ref ibias iota irdy

* delta vbe pair, 16 and 128 units
* unit counts set by the 11% IS mismatch of one unit, not by the 1:8 ratio
* self-heating off: a few mK at 0.6 uA a unit, and its thermal node left the
* operating point without a solution where the loop starts from zero current
xq1_0 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_1 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_2 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_3 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_4 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_5 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_6 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_7 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_8 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_9 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_10 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_11 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_12 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_13 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_14 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq1_15 collector1 base VSS VSS npn13G2 Nx=1 selft=0
xq2_0 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_1 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_2 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_3 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_4 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_5 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_6 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_7 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_8 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_9 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_10 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_11 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_12 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_13 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_14 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_15 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_16 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_17 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_18 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_19 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_20 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_21 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_22 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_23 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_24 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_25 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_26 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_27 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_28 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_29 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_30 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_31 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_32 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_33 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_34 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_35 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_36 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_37 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_38 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_39 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_40 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_41 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_42 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_43 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_44 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_45 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_46 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_47 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_48 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_49 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_50 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_51 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_52 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_53 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_54 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_55 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_56 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_57 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_58 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_59 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_60 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_61 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_62 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_63 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_64 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_65 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_66 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_67 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_68 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_69 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_70 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_71 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_72 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_73 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_74 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_75 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_76 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_77 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_78 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_79 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_80 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_81 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_82 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_83 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_84 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_85 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_86 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_87 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_88 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_89 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_90 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_91 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_92 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_93 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_94 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_95 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_96 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_97 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_98 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_99 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_100 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_101 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_102 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_103 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_104 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_105 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_106 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_107 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_108 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_109 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_110 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_111 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_112 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_113 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_114 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_115 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_116 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_117 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_118 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_119 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_120 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_121 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_122 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_123 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_124 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_125 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_126 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0
xq2_127 collector2 base emitter2 VSS npn13G2 Nx=1 selft=0

* r_ptat, 12 ladder units
xr0 emitter2 rptat1 VSS rppd w=2u l=3.26u b=0
xr1 rptat1 rptat2 VSS rppd w=2u l=3.26u b=0
xr2 rptat2 rptat3 VSS rppd w=2u l=3.26u b=0
xr3 rptat3 rptat4 VSS rppd w=2u l=3.26u b=0
xr4 rptat4 rptat5 VSS rppd w=2u l=3.26u b=0
xr5 rptat5 rptat6 VSS rppd w=2u l=3.26u b=0
xr6 rptat6 rptat7 VSS rppd w=2u l=3.26u b=0
xr7 rptat7 rptat8 VSS rppd w=2u l=3.26u b=0
xr8 rptat8 rptat9 VSS rppd w=2u l=3.26u b=0
xr9 rptat9 rptat10 VSS rppd w=2u l=3.26u b=0
xr10 rptat10 rptat11 VSS rppd w=2u l=3.26u b=0
xr11 rptat11 VSS VSS rppd w=2u l=3.26u b=0

* collector cascodes
* both gates sit on drive, so the collectors share one voltage and vcb is vgs(follower) less vgs(cascode)
xcascode1 drive drive collector1 VSS sg13_hv_nmos w=10u l=1u
xcascode2 cascode drive collector2 VSS sg13_hv_nmos w=10u l=1u

* base follower
xfollower VDD drive base VSS sg13_hv_nmos w=1u l=4u
xfollower_sink base follower_bias VSS VSS sg13_hv_nmos w=1u l=10u
xfollower_diode follower_bias follower_bias VSS VSS sg13_hv_nmos w=1u l=10u

* pmos reference with self-biased cascode
* the reference senses q2 and the copy feeds q1 through drive, which keeps the follower loop negative
* the rppd between the two gate lines sets the mirror vsd near vsg(mirror) - vsg(cascode) + 0.1 V
xmirror_ref source_ref mirror VDD VDD sg13_hv_pmos w=20u l=4u ng=10
xcascode_ref mirror cascode source_ref VDD sg13_hv_pmos w=40u l=1u ng=10
xrcascode mirror cascode VSS rppd w=0.5u l=19u b=0

* mirror outputs, 1 uA a finger at 27 C
xmirror_drive source_drive mirror VDD VDD sg13_hv_pmos w=20u l=4u ng=10
xcascode_drive drive cascode source_drive VDD sg13_hv_pmos w=40u l=1u ng=10
xmirror_t0 source_t0 mirror VDD VDD sg13_hv_pmos w=20u l=4u ng=10
xcascode_t0 t0 cascode source_t0 VDD sg13_hv_pmos w=40u l=1u ng=10
xmirror_isnk source_isnk mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2
xcascode_isnk isnk cascode source_isnk VDD sg13_hv_pmos w=8u l=1u ng=2
xmirror_ref_out source_ref_out mirror VDD VDD sg13_hv_pmos w=10u l=4u ng=5
xcascode_ref_out ref cascode source_ref_out VDD sg13_hv_pmos w=20u l=1u ng=5
xmirror_ibias source_ibias mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2
xcascode_ibias ibias cascode source_ibias VDD sg13_hv_pmos w=8u l=1u ng=2
xmirror_iota source_iota mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2
xcascode_iota iota cascode source_iota VDD sg13_hv_pmos w=8u l=1u ng=2
xmirror_irdy source_irdy mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2
xcascode_irdy irdy cascode source_irdy VDD sg13_hv_pmos w=8u l=1u ng=2
xmirror_follower source_follower mirror VDD VDD sg13_hv_pmos w=2u l=4u
xcascode_follower follower_bias cascode source_follower VDD sg13_hv_pmos w=4u l=1u
xmirror_sense source_sense mirror VDD VDD sg13_hv_pmos w=2u l=4u
xcascode_sense running cascode source_sense VDD sg13_hv_pmos w=4u l=1u

* loop compensation
xcompensation drive VSS cap_cmim w=20u l=20u

* start-up sense and bias-good
* two long devices in series sink about 0.45 uA, so the trip sits near half the 1 uA copy at every corner
xweak1 running pdb weak VSS sg13_hv_nmos w=0.3u l=100u
xweak2 weak pdb VSS VSS sg13_hv_nmos w=0.3u l=100u
xinverter1_n stopped running VSS VSS sg13_hv_nmos w=1u l=0.45u
xinverter1_p stopped running VDD VDD sg13_hv_pmos w=2u l=0.4u
xinverter2_n bg stopped VSS VSS sg13_hv_nmos w=1u l=0.45u
xinverter2_p bg stopped VDD VDD sg13_hv_pmos w=2u l=0.4u

* start-up injector
xinject1 inject bg VDD VDD sg13_hv_pmos w=0.5u l=10u
xinject2 drive pd inject VDD sg13_hv_pmos w=0.5u l=0.4u

* power-down
* pd clears running and the injector has its own pd switch, so every pd pulse re-arms the start-up
xoff_mirror mirror pdb VDD VDD sg13_hv_pmos w=1u l=0.4u
* the mirror sources sit between two off devices in power-down, where only
* leakage would set them, so each is held at VDD
xoff_source_ref source_ref pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_drive source_drive pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_t0 source_t0 pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_isnk source_isnk pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_ref_out source_ref_out pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_ibias source_ibias pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_iota source_iota pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_irdy source_irdy pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_follower source_follower pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_source_sense source_sense pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xoff_drive drive pd VSS VSS sg13_hv_nmos w=1u l=0.45u
xoff_base base pd VSS VSS sg13_hv_nmos w=1u l=0.45u
xoff_sense running pd VSS VSS sg13_hv_nmos w=1u l=0.45u
* the collectors float between an off cascode and an off npn in power-down
xoff_collector1 collector1 pd VSS VSS sg13_hv_nmos w=1u l=0.45u
xoff_collector2 collector2 pd VSS VSS sg13_hv_nmos w=1u l=0.45u
* ref and the ladder hang on off devices in power-down; the clamp sets them at vss, so a long
* power-down leaves a defined cold state, and its 1 um length keeps the running leakage in the pA range
xoff_ref ref pd VSS VSS sg13_hv_nmos w=1u l=1u

* wire loads
xwire_mirror mirror VSS cparasitic c=50f
xwire_cascode cascode VSS cparasitic c=50f
xwire_t0 t0 VSS cparasitic c=30f
xwire_isnk isnk VSS cparasitic c=20f
xwire_ref ref VSS cparasitic c=30f
xwire_ibias ibias VSS cparasitic c=30f
xwire_iota iota VSS cparasitic c=30f
xwire_irdy irdy VSS cparasitic c=30f
* short local wires of the start-up and bias-good gates; without them the
* bias-good inverters switch in zero time while VDD ramps at the fast corner
* and the transient step collapses
xwire_running running VSS cparasitic c=5f
xwire_stopped stopped VSS cparasitic c=5f
xwire_bg bg VSS cparasitic c=5f
xwire_inject inject VSS cparasitic c=5f
xwire_weak weak VSS cparasitic c=5f

.ends steer_ptat
