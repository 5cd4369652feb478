* ------------------------------------------------------------------------
* charge_pump.sp   cascoded steering pump, trim and preset
* ------------------------------------------------------------------------

.subckt charge_pump up down trim0 trim1 trim2 trim3 preset0 preset1 vctrl iref
+ vpreset_low vpreset_mid vpreset_high vdd vss

* ------------------------------------------------------------------------
* Reference diode and coarse trim (trim3:2)
* ------------------------------------------------------------------------
* Segments of 5, 2, 3 and 4 units give the factors 5, 7, 10 and 14,
* four steps of 1.41 that the fine trim divides into steps of 1.09.
xn_iref     iref         iref         vss          vss  sg13_lv_nmos w=16u     l=3u     ng=16  ad=3.04p     as=3.34p     pd=22.08u   ps=24.68u ; 16 units take 25 uA, L for matching
xn_ccas     pfine        amp_pbias    coarse_sum   vss  sg13_lv_nmos w=8u      l=0.5u   ng=4   ad=1.52p     as=2.12p     pd=9.52u    ps=14.12u ; fixed gate, segment Vds near iref
xn_c5       coarse_sum   iref         vss          vss  sg13_lv_nmos w=5u      l=3u     ng=5   ad=1.1p      as=1.1p      pd=8.2u     ps=8.2u ; base factor 5
xn_c2       coarse2      iref         vss          vss  sg13_lv_nmos w=2u      l=3u     ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; on for code 1 and up
xn_s2a      coarse_sum   trim2        coarse2      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; switch, drop under 5 mV
xn_s2b      coarse_sum   trim3        coarse2      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; switch, drop under 5 mV
xn_c3       coarse3      iref         vss          vss  sg13_lv_nmos w=3u      l=3u     ng=3   ad=0.72p     as=0.72p     pd=5.44u    ps=5.44u ; on for code 2 and up
xn_s3       coarse_sum   trim3        coarse3      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; switch, drop under 5 mV
xn_c4       coarse4      iref         vss          vss  sg13_lv_nmos w=4u      l=3u     ng=4   ad=0.76p     as=1.06p     pd=5.52u    ps=8.12u ; on for code 3
xn_s4a      coarse4m     trim2        coarse4      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; series pair forms the AND
xn_s4b      coarse_sum   trim3        coarse4m     vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; series pair forms the AND

* ------------------------------------------------------------------------
* Fine trim (trim1:0)
* ------------------------------------------------------------------------
* The output mirror has 10, 11, 12 or 13 units against 12 in the diode.
xp_fref     pfine        pfine        vdd          vdd  sg13_lv_pmos w=24u     l=1u     ng=12  ad=4.56p     as=5.16p     pd=28.56u   ps=33.16u ; 12 units, 8 to 22 uA
xp_f10      nbias        pfine        vdd          vdd  sg13_lv_pmos w=20u     l=1u     ng=10  ad=3.8p      as=4.4p      pd=23.8u    ps=28.4u ; base 10 units
xp_f1       fine1        pfine        vdd          vdd  sg13_lv_pmos w=2u      l=1u     ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; one unit
xn_sf1      fine1        trim0        nbias        vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; switch, drop under 5 mV
xp_f2       fine2        pfine        vdd          vdd  sg13_lv_pmos w=4u      l=1u     ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; two units
xn_sf2      fine2        trim1        nbias        vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; switch, drop under 5 mV

* ------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------
* The n cascode bias stacks a cascode replica on a triode device, which keeps the
* sink Vds near 0.2 V over temperature better than a single weak diode.
xp_ncb      ncas         pfine        vdd          vdd  sg13_lv_pmos w=6u      l=1u     ng=3   ad=1.44p     as=1.44p     pd=9.44u    ps=9.44u ; follows the trim
xn_ncb      ncas         ncas         ncas_mid     vss  sg13_lv_nmos w=2.5u    l=0.4u   ng=1   ad=0.85p     as=0.85p     pd=5.68u    ps=5.68u ; density of the cascode
xn_ncbb     ncas_mid     ncas         vss          vss  sg13_lv_nmos w=0.5u    l=2u     ng=1   ad=0.17p     as=0.17p     pd=1.68u    ps=1.68u ; triode, sets sink Vds 0.2 V
xn_pcb      pcas         nbias        vss          vss  sg13_lv_nmos w=2u      l=0.5u   ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; two fifths of the reference
xp_pcb      pcas         pcas         vdd          vdd  sg13_lv_pmos w=2.4u    l=1u     ng=1   ad=0.816p    as=0.816p    pd=5.48u    ps=5.48u ; weak diode, source Vsd 0.15 V

* ------------------------------------------------------------------------
* Reference branches, 1/16 of the pump current
* ------------------------------------------------------------------------
xn_dref     dref         nbias        vss          vss  sg13_lv_nmos w=5u      l=0.5u   ng=5   ad=1.1p      as=1.1p      pd=8.2u     ps=8.2u ; five sink units
xn_drefc    nbias        ncas         dref         vss  sg13_lv_nmos w=10u     l=0.4u   ng=5   ad=2.2p      as=2.2p      pd=14.2u    ps=14.2u ; five cascode units
xn_ucopy    ucopy        nbias_f      vss          vss  sg13_lv_nmos w=5u      l=0.5u   ng=5   ad=1.1p      as=1.1p      pd=8.2u     ps=8.2u ; copy for the up reference
xn_ucopyc   pbias        ncas         ucopy        vss  sg13_lv_nmos w=10u     l=0.4u   ng=5   ad=2.2p      as=2.2p      pd=14.2u    ps=14.2u ; copy for the up reference
xp_urefc    pbias        pcas         uref         vdd  sg13_lv_pmos w=15u     l=0.2u   ng=5   ad=3.3p      as=3.3p      pd=20.2u    ps=20.2u ; five cascode units
xp_uref     uref         pbias        vdd          vdd  sg13_lv_pmos w=15u     l=0.5u   ng=5   ad=3.3p      as=3.3p      pd=20.2u    ps=20.2u ; five source units

* ------------------------------------------------------------------------
* Pump currents and steering
* ------------------------------------------------------------------------
xp_up       up_src       pbias_f      vdd          vdd  sg13_lv_pmos w=237u    l=0.5u   ng=79  ad=45.48p    as=45.48p    pd=270.32u  ps=270.32u ; 79 units offset the copy error
xp_upc      up_node      pcas         up_src       vdd  sg13_lv_pmos w=240u    l=0.2u   ng=80  ad=45.6p     as=46.5p     pd=270.4u   ps=277u ; flat to 0.75 V at slow
xp_uploop   vctrl        up_loop_b    up_node      vdd  sg13_lv_pmos w=40u     l=0.13u  ng=8   ad=7.6p      as=9.1p      pd=43.04u   ps=53.64u ; drop 40 mV at 380 uA
xp_updummy  dummy        up_dummy_b   up_node      vdd  sg13_lv_pmos w=40u     l=0.13u  ng=8   ad=7.6p      as=9.1p      pd=43.04u   ps=53.64u ; matches the loop switch
xn_dn       dn_src       nbias_f      vss          vss  sg13_lv_nmos w=80u     l=0.5u   ng=80  ad=15.2p     as=15.5p     pd=110.4u   ps=113u ; Vdsat 0.12 V at 380 uA, slow
xn_dnc      dn_node      ncas         dn_src       vss  sg13_lv_nmos w=160u    l=0.4u   ng=80  ad=30.4p     as=31p       pd=190.4u   ps=195u ; flat down to 0.40 V at slow
xn_dnloop   vctrl        dn_loop      dn_node      vss  sg13_lv_nmos w=20u     l=0.13u  ng=4   ad=3.8p      as=5.3p      pd=21.52u   ps=32.12u ; drop 30 mV at 380 uA
xn_dndummy  dummy        dn_dummy     dn_node      vss  sg13_lv_nmos w=20u     l=0.13u  ng=4   ad=3.8p      as=5.3p      pd=21.52u   ps=32.12u ; matches the loop switch
xn_bleed    bleed_src    nbias_f      vss          vss  sg13_lv_nmos w=12u     l=0.5u   ng=12  ad=2.28p     as=2.58p     pd=16.56u   ps=19.16u ; 12 of 80 units, 15 %
xn_bleedc   bleed_node   ncas         bleed_src    vss  sg13_lv_nmos w=24u     l=0.4u   ng=12  ad=4.56p     as=5.16p     pd=28.56u   ps=33.16u ; 12 of 80 units, 15 %
xn_bleedsw  vctrl        run          bleed_node   vss  sg13_lv_nmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; off in preset

* ------------------------------------------------------------------------
* Gate filters
* ------------------------------------------------------------------------
* The reference branches carry 1/16 of the pump current, so their noise
* reaches vctrl sixteen times larger. 400 kohm and 80 pF on each output
* gate line (5 kHz) keep it out of the loop band. In preset the switches
* short the resistors, so that a new trim code settles in well under a
* microsecond instead of 0.2 ms.
xr_nf1      nbias        nf1          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_nf2      nf1          nf2          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_nf3      nf2          nf3          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_nf4      nf3          nbias_f      vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_pf1      pbias        pf1          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_pf2      pf1          pf2          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_pf3      pf2          pf3          vss          rppd w=1u      l=388u ; 100 kohm of 400
xr_pf4      pf3          pbias_f      vss          rppd w=1u      l=388u ; 100 kohm of 400
xc_nf01     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf02     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf03     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf04     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf05     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf06     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf07     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf08     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf09     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf10     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf11     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf12     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf13     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf14     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf15     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf16     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf17     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf18     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf19     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_nf20     nbias_f      vss          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf01     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf02     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf03     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf04     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf05     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf06     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf07     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf08     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf09     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf10     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf11     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf12     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf13     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf14     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf15     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf16     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf17     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf18     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf19     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xc_pf20     pbias_f      vdd          cap_cmim w=52u     l=52u ; one of 20, 80 pF in all
xn_nbyp     nbias        run_b        nbias_f      vss  sg13_lv_nmos w=4u      l=0.13u  ng=1   ad=1.36p     as=1.36p     pd=8.68u    ps=8.68u ; shorts the filter in preset
xn_pbyp     pbias        run_b        pbias_f      vss  sg13_lv_nmos w=4u      l=0.13u  ng=1   ad=1.36p     as=1.36p     pd=8.68u    ps=8.68u ; shorts the filter in preset
xp_pbyp     pbias        run          pbias_f      vdd  sg13_lv_pmos w=8u      l=0.13u  ng=2   ad=1.52p     as=2.72p     pd=8.76u    ps=17.36u ; p side, gate line near 0.7 V

* ------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------
* The up drivers pull down hard and the down drivers pull up hard, so the
* switch being turned on always leads and the steering node never floats.
xp_upa      up_loop_b    up           vdd          vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; slower rise
xp_upb      up_loop_b    run          vdd          vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; slower rise
xn_upa      up_loop_b    up           up_nand      vss  sg13_lv_nmos w=6u      l=0.13u  ng=2   ad=1.14p     as=2.04p     pd=6.76u    ps=13.36u ; fast fall into 70 fF
xn_upb      up_nand      run          vss          vss  sg13_lv_nmos w=6u      l=0.13u  ng=2   ad=1.14p     as=2.04p     pd=6.76u    ps=13.36u ; fast fall into 70 fF
xp_upi      up_dummy_b   up_loop_b    vdd          vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; slower rise
xn_upi      up_dummy_b   up_loop_b    vss          vss  sg13_lv_nmos w=4u      l=0.13u  ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; fast fall into 70 fF
xp_dna      dn_dummy     down         vdd          vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; fast rise into 35 fF
xp_dnb      dn_dummy     run          vdd          vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; fast rise into 35 fF
xn_dna      dn_dummy     down         dn_nand      vss  sg13_lv_nmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; slower fall
xn_dnb      dn_nand      run          vss          vss  sg13_lv_nmos w=2u      l=0.13u  ng=1   ad=0.68p     as=0.68p     pd=4.68u    ps=4.68u ; slower fall
xp_dni      dn_loop      dn_dummy     vdd          vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; fast rise into 35 fF
xn_dni      dn_loop      dn_dummy     vss          vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; slower fall

* ------------------------------------------------------------------------
* Preset decode
* ------------------------------------------------------------------------
xi_p0       preset0_b    preset0      vdd          vss sg13g2_inv_1
xi_p1       preset1_b    preset1      vdd          vss sg13g2_inv_1
xi_run      run          preset0      preset1      vdd          vss sg13g2_nor2_1
xi_runb     run_b        run          vdd          vss sg13g2_inv_1
xi_low      sel_low      preset0_b    preset1      vdd          vss sg13g2_nor2_1
xi_mid      sel_mid      preset0      preset1_b    vdd          vss sg13g2_nor2_1
xi_high     sel_high_b   preset0      preset1      vdd          vss sg13g2_nand2_1

* ------------------------------------------------------------------------
* Amplifier input select
* ------------------------------------------------------------------------
* In preset the amplifier follows the chosen ladder tap and drives vctrl
* through the tie gate, because the 3 kohm ladder alone settles C1 too slowly.
xn_selc     amp_in       run          vctrl        vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; gate load only
xp_selc     amp_in       run_b        vctrl        vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; gate load only
xn_sellow   amp_in       sel_low      vpreset_low  vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; gate load only
xn_selmid   amp_in       sel_mid      vpreset_mid  vss  sg13_lv_nmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; gate load only
xp_selhigh  amp_in       sel_high_b   vpreset_high vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1   ad=0.34p     as=0.34p     pd=2.68u    ps=2.68u ; gate load only
xn_tie      vctrl        run_b        dummy        vss  sg13_lv_nmos w=10u     l=0.13u  ng=2   ad=1.9p      as=3.4p      pd=10.76u   ps=21.36u ; low drop at the 0.3 V tap
xp_tie      vctrl        run          dummy        vdd  sg13_lv_pmos w=20u     l=0.13u  ng=4   ad=3.8p      as=5.3p      pd=21.52u   ps=32.12u ; low drop at the 0.9 V tap

* ------------------------------------------------------------------------
* Dummy amplifier
* ------------------------------------------------------------------------
* Parallel n and p input pairs cover 0.3 to 0.9 V at the inputs. The p pair folds
* into the n pair load, so amp_o can sit high for the p output stage. The second
* stage sources the average current of the down sink, with extra sink in preset.
xa_ntail    amp_ntail    iref         vss          vss  sg13_lv_nmos w=2u      l=3u     ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; 3 uA tail
xa_pbiasn   amp_pbias    iref         vss          vss  sg13_lv_nmos w=2u      l=3u     ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; 3 uA for the p tail
xa_pbias    amp_pbias    amp_pbias    vdd          vdd  sg13_lv_pmos w=4u      l=1u     ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; diode for the p tail
xa_ptail    amp_ptail    amp_pbias    vdd          vdd  sg13_lv_pmos w=4u      l=1u     ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; 3 uA tail
xa_n1       amp_nload    dummy        amp_ntail    vss  sg13_lv_nmos w=4u      l=0.5u   ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; weak inversion, works to 0.9 V
xa_n2       amp_o        amp_in       amp_ntail    vss  sg13_lv_nmos w=4u      l=0.5u   ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; weak inversion, works to 0.9 V
xa_nl1      amp_nload    amp_nload    vdd          vdd  sg13_lv_pmos w=8u      l=1u     ng=2   ad=1.52p     as=2.72p     pd=8.76u    ps=17.36u ; low Vsg keeps the n pair saturated at 0.9 V
xa_nl2      amp_o        amp_nload    vdd          vdd  sg13_lv_pmos w=8u      l=1u     ng=2   ad=1.52p     as=2.72p     pd=8.76u    ps=17.36u ; low Vsg keeps the n pair saturated at 0.9 V
xa_p1       amp_fold1    dummy        amp_ptail    vdd  sg13_lv_pmos w=8u      l=0.5u   ng=2   ad=1.52p     as=2.72p     pd=8.76u    ps=17.36u ; weak inversion, works down to 0.3 V
xa_p2       amp_fold2    amp_in       amp_ptail    vdd  sg13_lv_pmos w=8u      l=0.5u   ng=2   ad=1.52p     as=2.72p     pd=8.76u    ps=17.36u ; weak inversion, works down to 0.3 V
xa_fold1    amp_fold1    iref         vss          vss  sg13_lv_nmos w=2u      l=3u     ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; the whole p tail current
xa_fold2    amp_fold2    iref         vss          vss  sg13_lv_nmos w=2u      l=3u     ng=2   ad=0.38p     as=0.68p     pd=2.76u    ps=5.36u ; the whole p tail current
xa_casc1    amp_nload    amp_pbias    amp_fold1    vss  sg13_lv_nmos w=4u      l=0.5u   ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; holds the fold near 0.45 V
xa_casc2    amp_o        amp_pbias    amp_fold2    vss  sg13_lv_nmos w=4u      l=0.5u   ng=2   ad=0.76p     as=1.36p     pd=4.76u    ps=9.36u ; holds the fold near 0.45 V
xa_out      dummy        amp_o        vdd          vdd  sg13_lv_pmos w=60u     l=0.3u   ng=6   ad=11.4p     as=14.4p     pd=62.28u   ps=82.88u ; sources the bleed share and preset load
xa_sink     dummy        iref         vss          vss  sg13_lv_nmos w=16u     l=3u     ng=16  ad=3.04p     as=3.34p     pd=22.08u   ps=24.68u ; 25 uA class A sink
xa_boost    amp_boost    iref         vss          vss  sg13_lv_nmos w=32u     l=3u     ng=32  ad=6.08p     as=6.38p     pd=44.16u   ps=46.76u ; 50 uA more in preset
xa_boostsw  dummy        run_b        amp_boost    vss  sg13_lv_nmos w=4u      l=0.13u  ng=1   ad=1.36p     as=1.36p     pd=8.68u    ps=8.68u ; on in preset only
xc_comp     dummy        amp_o        cap_cmim w=25u     l=25u ; Miller, 0.94 pF
xc_dummy    dummy        vss          cap_cmim w=52u     l=52u ; 4 pF carries the node through a pulse

* ------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------
cw_vctrl    vctrl        vss          5f ; 50 um across the switches
cw_nbias    nbias        vss          6f ; 60 um along the sinks
cw_ncas     ncas         vss          6f ; 60 um along the sinks
cw_pbias    pbias        vss          8f ; 80 um along the sources
cw_pcas     pcas         vss          8f ; 80 um along the sources
cw_iref     iref         vss          6f ; 60 um to the mirrors

.ends charge_pump
