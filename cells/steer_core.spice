* steer_core

.subckt steer_core VDD VSS ref tap taila tailb vcc la lb dp dn sp sn

* pair A, two units a side
xqa_ref1 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_ref2 collect_a_ref ref taila VSS npn13G2 Nx=1
xqa_tap1 collect_a_tap tap taila VSS npn13G2 Nx=1
xqa_tap2 collect_a_tap tap taila VSS npn13G2 Nx=1

* pair B, eight units a side
xqb_ref1 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref2 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref3 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref4 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref5 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref6 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref7 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_ref8 collect_b_ref ref tailb VSS npn13G2 Nx=1
xqb_tap1 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap2 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap3 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap4 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap5 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap6 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap7 collect_b_tap tap tailb VSS npn13G2 Nx=1
xqb_tap8 collect_b_tap tap tailb VSS npn13G2 Nx=1

* array end dummies
xqdummy1 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy2 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy3 VSS VSS VSS VSS npn13G2 Nx=1
xqdummy4 VSS VSS VSS VSS npn13G2 Nx=1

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

* ota input pair
xin_plus dp lb sp VSS sg13_hv_nmos w=16u l=2u ng=2
xin_minus dn la sn VSS sg13_hv_nmos w=16u l=2u ng=2

* wire loads
xwire_la la VSS cparasitic c=30f
xwire_lb lb VSS cparasitic c=30f
xwire_taila taila VSS cparasitic c=40f
xwire_tailb tailb VSS cparasitic c=60f

.ends steer_core
