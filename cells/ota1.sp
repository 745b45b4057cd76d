.subckt ota1 inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
* BIAS
XPB ib ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; diode, 20 uA, L 0.3
XCDB vdd ib cap_cmim w=36.46u l=36.46u  ; 1999.8 fF on vbp
XBPN nb ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vbn diode
XBNB nb nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; vbn diode, CMFB reference
XBPC nc ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vcn replica
XBNC nc nc xr vss sg13_lv_nmos w=3.333u l=0.3u ng=1 as=1.133p ad=1.133p ps=7.346u pd=7.346u  ; vcn replica
XBRC xr vss vss rppd w=0.5u l=21.5u  ; about 11 kohm, 0.22 V
XBNP pc nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; 20 uA out of the vcp replica
XBPP pc pc yr vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; vcp replica
XBRP vdd yr vss rppd w=0.5u l=24.4u  ; about 12.5 kohm, 0.25 V
* INPUT STAGE
XPT tail ib vdd vdd sg13_lv_pmos w=191.5u l=0.3u ng=24 as=38.78p ad=36.39p ps=217.2u pd=200.6u  ; tail 560 uA, 28 x the diode
XP1a fa inp tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA, L 0.2
XP1b fb inn tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA, L 0.2
XNSa fa nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.02u pd=62.38u  ; sink 380 uA, L 0.8
XNCa o1a nc fa vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4.001p ad=3.167p ps=25.11u pd=18.95u  ; NMOS cascode, 92 uA
XPCa o1a pc ta vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode
XPFa ta ib vdd vdd sg13_lv_pmos w=10.05u l=0.3u ng=2 as=3.417p ad=1.91p ps=21.46u pd=10.81u  ; fixed top source, 28 uA
XPKa ta cm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; CMFB top source, 56 uA
XNSb fb nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.02u pd=62.38u  ; sink 380 uA, L 0.8
XNCb o1b nc fb vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4.001p ad=3.167p ps=25.11u pd=18.95u  ; NMOS cascode, 92 uA
XPCb o1b pc tb vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode
XPFb tb ib vdd vdd sg13_lv_pmos w=10.05u l=0.3u ng=2 as=3.417p ad=1.91p ps=21.46u pd=10.81u  ; fixed top source, 28 uA
XPKb tb cm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; CMFB top source, 56 uA
* OUTPUT STAGE
XN2a outp o1a vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA, L 0.13
XP3a outp ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode
XRZa o1a za vss rppd w=1u l=1.5u  ; about 455 ohm, zero near 1.1 GHz
XCMa za outp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller
XN2b outn o1b vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA, L 0.13
XP3b outn ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode
XRZb o1b zb vss rppd w=1u l=1.5u  ; about 455 ohm
XCMb zb outn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller
* SWITCHED-CAPACITOR CMFB
XCSa vctl senp cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XCSb vctl senn cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XNCM cm vctl vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; CMFB transconductor, 22 uA
XPCM dm cm vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; mirror input, L 0.13
XPCC cm pc dm vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; mirror cascode
XCRa ry rxa cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference
XCRb ry rxb cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference
XSXa rxa p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh to vcm, 8 kohm
XSXb rxb p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY ry p2 nb vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh to nb, 3 kohm
XSSan rxa p1 senp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect to the output
XSSap rxa p1b senp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect, PMOS half
XSSbn rxb p1 senn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSSbp rxb p1b senn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC ry p1 vctl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect to vctl
XSCd vctl p1b vctl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; charge dummy of XSC
* RESET
XRI inp rst inn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; inputs shorted, 285 ohm
XRS o1a rst o1b vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stage-1 outputs shorted, 2.4 kohm
XRO outp rst outn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; outputs shorted, 250 ohm
.ends ota1
