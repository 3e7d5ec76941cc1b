* steer_core

.subckt steer_core VDD VSS ref tap taila tailb vcc la lb dp dn sp sn

* pair A, twenty units a side
* one unit carries about 11% of IS, so twenty a side hold each pair's
* offset near 0.9 mV
xqa_ref1 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref2 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref3 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref4 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref5 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref6 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref7 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref8 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref9 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref10 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref11 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref12 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref13 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref14 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref15 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref16 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref17 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref18 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref19 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref20 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_tap1 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap2 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap3 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap4 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap5 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap6 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap7 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap8 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap9 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap10 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap11 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap12 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap13 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap14 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap15 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap16 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap17 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap18 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap19 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap20 collect_a_tap tap taila VSS npn13G2 Nx=1

* pair B, twenty units a side
xqb_ref1 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref2 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref3 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref4 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref5 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref6 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref7 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref8 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref9 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref10 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref11 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref12 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref13 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref14 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref15 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref16 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref17 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref18 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref19 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref20 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_tap1 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap2 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap3 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap4 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap5 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap6 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap7 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap8 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap9 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap10 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap11 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap12 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap13 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap14 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap15 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap16 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap17 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap18 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap19 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap20 collect_b_tap tap tailb VSS npn13G2 Nx=1

* array end dummies
xqdummy1 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy2 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy3 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy4 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy5 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy6 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy7 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy8 VSS VSS VSS VSS npn13G2 Nx=1

* collector cascodes
* The pair B reference side carries up to 63 uA at code 31, so its cascode is
* twice as wide to keep that collector from dropping below the base.
xca_ref la vcc collect_a_ref VSS sg13_hv_nmos w=20u l=1u ng=2
xca_tap VDD vcc collect_a_tap VSS sg13_hv_nmos w=20u l=1u ng=2
xcb_ref VDD vcc collect_b_ref VSS sg13_hv_nmos w=40u l=1u ng=4
xcb_tap lb vcc collect_b_tap VSS sg13_hv_nmos w=20u l=1u ng=2

* loads, four matched segments each
xrla1 VDD load_a1 VSS rhigh w=1u l=26.5u
xrla2 load_a1 load_a2 VSS rhigh w=1u l=26.5u
xrla3 load_a2 load_a3 VSS rhigh w=1u l=26.5u
xrla4 load_a3 la VSS rhigh w=1u l=26.5u
xrlb1 VDD load_b1 VSS rhigh w=1u l=26.5u
xrlb2 load_b1 load_b2 VSS rhigh w=1u l=26.5u
xrlb3 load_b2 load_b3 VSS rhigh w=1u l=26.5u
xrlb4 load_b3 lb VSS rhigh w=1u l=26.5u

* load end dummies
xrdummy1 VSS VSS VSS rhigh w=1u l=26.5u
xrdummy2 VSS VSS VSS rhigh w=1u l=26.5u

* ota input pair, two 24 um units a side in common centroid
* 192 um2 a side holds its threshold mismatch near 0.7 mV
xin_plus1 dp lb sp VSS sg13_hv_nmos w=24u l=4u ng=2
xin_plus2 dp lb sp VSS sg13_hv_nmos w=24u l=4u ng=2
xin_minus1 dn la sn VSS sg13_hv_nmos w=24u l=4u ng=2
xin_minus2 dn la sn VSS sg13_hv_nmos w=24u l=4u ng=2

* input pair end dummies
xmdummy1 VSS VSS VSS VSS sg13_hv_nmos w=24u l=4u ng=2
xmdummy2 VSS VSS VSS VSS sg13_hv_nmos w=24u l=4u ng=2

.ends steer_core
