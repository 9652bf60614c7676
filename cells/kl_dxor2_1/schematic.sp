* kl_dxor2_1 -- dual-rail EOR ("A Functional Unit with Small Variety of Highly Reliable Cells and Its Evaluation", section 2.3, figure 2(A); transmission-gate form), 24 transistors.
* A and AN each get a local inverter (Ab = !A, ANb = !AN), which gives each transmission gate its
* true complement; B and BN pass the transmission gates directly.  A select at 0 turns its gates
* off and its pull-up on, so every t node is driven by exactly one of VDD or one input, never two:
*   t1 = A  ? B  : 1  = !(A & !B)    TG (A / Ab) passes B,   pull-up on !A   | Z  = !(t1 & t2)
*   t2 = AN ? BN : 1  = !(AN & !BN)  TG (AN / ANb) passes BN, pull-up on !AN |    = A&!B | AN&!BN
*   t3 = A  ? BN : 1  = !(A & !BN)   TG (A / Ab) passes BN,  pull-up on !A   | ZN = !(t3 & t4)
*   t4 = AN ? B  : 1  = !(AN & !B)   TG (AN / ANb) passes B,  pull-up on !AN |    = A&!BN | AN&!B
* Valid pairs: Z = A xor B, ZN = its complement.  Invalid pairs give Z = ZN: A = AN = 1 gives
* Z = ZN = !B | !BN; A = AN = 0 gives 0, 0; B = BN = 1 gives 0, 0; B = BN = 0 gives A | AN for both.
* Z and ZN fall with B and BN (one inversion from a data input to an output), so a valid A pair
* with a (0,0) B pair gives (1,1).
.subckt kl_dxor2_1 A AN B BN Z ZN VDD VSS
* select inverters
MNIA  Ab  A  VSS VSS sg13_lv_nmos w={wn_inv}
MPIA  Ab  A  VDD VDD sg13_lv_pmos w={wp_inv}
MNIAN ANb AN VSS VSS sg13_lv_nmos w={wn_inv}
MPIAN ANb AN VDD VDD sg13_lv_pmos w={wp_inv}
* transmission gates
MNT1 t1 A   B  VSS sg13_lv_nmos w={wn_tg}
MPT1 t1 Ab  B  VDD sg13_lv_pmos w={wp_tg}
MNT2 t2 AN  BN VSS sg13_lv_nmos w={wn_tg}
MPT2 t2 ANb BN VDD sg13_lv_pmos w={wp_tg}
MNT3 t3 A   BN VSS sg13_lv_nmos w={wn_tg}
MPT3 t3 Ab  BN VDD sg13_lv_pmos w={wp_tg}
MNT4 t4 AN  B  VSS sg13_lv_nmos w={wn_tg}
MPT4 t4 ANb B  VDD sg13_lv_pmos w={wp_tg}
* pull-ups when the select is low
MPU1 t1 A  VDD VDD sg13_lv_pmos w={wp_pu}
MPU2 t2 AN VDD VDD sg13_lv_pmos w={wp_pu}
MPU3 t3 A  VDD VDD sg13_lv_pmos w={wp_pu}
MPU4 t4 AN VDD VDD sg13_lv_pmos w={wp_pu}
* output NAND2s
MNZ1  Z  t1 xz  VSS sg13_lv_nmos w={wn_nand}
MNZ2  xz t2 VSS VSS sg13_lv_nmos w={wn_nand}
MPZ1  Z  t1 VDD VDD sg13_lv_pmos w={wp_nand}
MPZ2  Z  t2 VDD VDD sg13_lv_pmos w={wp_nand}
MNZN1 ZN t3 xzn VSS sg13_lv_nmos w={wn_nand}
MNZN2 xzn t4 VSS VSS sg13_lv_nmos w={wn_nand}
MPZN1 ZN t3 VDD VDD sg13_lv_pmos w={wp_nand}
MPZN2 ZN t4 VDD VDD sg13_lv_pmos w={wp_nand}
.ends
