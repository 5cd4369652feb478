* ----------------------------------------------------------------------------
* divider.sp  16 to 31 divider with retimed modulus word
* ----------------------------------------------------------------------------
* Every modulus from 16 to 31 has bit 4 set, which four 2/3 cells give with
* no extension logic, so modulus4 is not used. The word taken at one rising
* edge of feedback sets the length of the interval that this edge starts.
* The cell outputs clock2 to clock5 leave as state0 to state3 for the band
* search's snapshot.
.subckt divider in_p in_n modulus0 modulus1 modulus2 modulus3 modulus4
+ feedback clock2 clock3 clock4 clock5 ibias vdd vss

* ----------------------------------------------------------------------------
* 2/3 chain
* ----------------------------------------------------------------------------
xcell1  in_p in_n p0 modout2 modout1 clock2 ibias vdd vss divider_cml_cell
xcell2  clock2 p1 modout3 modout2 clock3 vdd vss divider_tspc_cell
xcell3  clock3 p2 modout4 modout3 clock4 vdd vss divider_tspc_cell
xcell4  clock4 p3 vdd     modout4 clock5 vdd vss divider_tspc_cell
cw_clock2  clock2  vss 3f  $ 30 um between cells
cw_clock3  clock3  vss 3f  $ 30 um between cells
cw_clock4  clock4  vss 3f  $ 30 um between cells
cw_modout2 modout2 vss 3f  $ 30 um between cells
cw_modout3 modout3 vss 3f  $ 30 um between cells
cw_modout4 modout4 vss 3f  $ 30 um between cells
cw_state0  clock2  vss 4f  $ 40 um to the snapshot register
cw_state1  clock3  vss 4f  $ 40 um to the snapshot register
cw_state2  clock4  vss 4f  $ 40 um to the snapshot register
cw_state3  clock5  vss 4f  $ 40 um to the snapshot register

* ----------------------------------------------------------------------------
* Feedback driver
* ----------------------------------------------------------------------------
xpf1 feedback_b clock5     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ fans out three to the last stage
xnf1 feedback_b clock5     vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u  $ fans out three to the last stage
xpf2 feedback   feedback_b vdd vdd sg13_lv_pmos w=6.0u  l=0.13u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u  $ edges under 90 ps at slow corner
xnf2 feedback   feedback_b vss vss sg13_lv_nmos w=3.0u  l=0.13u ng=2 as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u  $ edges under 90 ps at slow corner
cw_feedback feedback vss 4f  $ 40 um to the retiming flops

* ----------------------------------------------------------------------------
* Retiming flop, bit 0
* ----------------------------------------------------------------------------
xpr0a r0a modulus0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 125 MHz, near minimum
xpr0b r0x feedback r0a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ clock next to x against charge sharing
xnr0a r0x modulus0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 125 MHz, near minimum
xpr0c r0y feedback vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge
xnr0b r0y r0x      r0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xnr0c r0b feedback vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xpr0d r0z r0y      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output stage
xnr0d r0z feedback r0c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ clock next to z against charge sharing
xnr0e r0c r0y      vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ output stage
xpr0e p0  r0z      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ static p for a whole cycle
xnr0f p0  r0z      vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ static p for a whole cycle
cw_p0 p0 vss 5f  $ 50 um to the cell

* ----------------------------------------------------------------------------
* Retiming flop, bit 1
* ----------------------------------------------------------------------------
xpr1a r1a modulus1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 125 MHz, near minimum
xpr1b r1x feedback r1a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ clock next to x against charge sharing
xnr1a r1x modulus1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 125 MHz, near minimum
xpr1c r1y feedback vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge
xnr1b r1y r1x      r1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xnr1c r1b feedback vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xpr1d r1z r1y      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output stage
xnr1d r1z feedback r1c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ clock next to z against charge sharing
xnr1e r1c r1y      vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ output stage
xpr1e p1  r1z      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ static p for a whole cycle
xnr1f p1  r1z      vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ static p for a whole cycle
cw_p1 p1 vss 5f  $ 50 um to the cell

* ----------------------------------------------------------------------------
* Retiming flop, bit 2
* ----------------------------------------------------------------------------
xpr2a r2a modulus2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 125 MHz, near minimum
xpr2b r2x feedback r2a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ clock next to x against charge sharing
xnr2a r2x modulus2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 125 MHz, near minimum
xpr2c r2y feedback vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge
xnr2b r2y r2x      r2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xnr2c r2b feedback vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xpr2d r2z r2y      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output stage
xnr2d r2z feedback r2c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ clock next to z against charge sharing
xnr2e r2c r2y      vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ output stage
xpr2e p2  r2z      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ static p for a whole cycle
xnr2f p2  r2z      vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ static p for a whole cycle
cw_p2 p2 vss 5f  $ 50 um to the cell

* ----------------------------------------------------------------------------
* Retiming flop, bit 3
* ----------------------------------------------------------------------------
xpr3a r3a modulus3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 125 MHz, near minimum
xpr3b r3x feedback r3a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ clock next to x against charge sharing
xnr3a r3x modulus3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 125 MHz, near minimum
xpr3c r3y feedback vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge
xnr3b r3y r3x      r3b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xnr3c r3b feedback vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ discharges y before x moves
xpr3d r3z r3y      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ output stage
xnr3d r3z feedback r3c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ clock next to z against charge sharing
xnr3e r3c r3y      vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ output stage
xpr3e p3  r3z      vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ static p for a whole cycle
xnr3f p3  r3z      vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ static p for a whole cycle
cw_p3 p3 vss 5f  $ 50 um to the cell

.ends divider
