.subckt ota2 inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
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
XPT tail ib vdd vdd sg13_lv_pmos w=259.8u l=0.3u ng=34 as=51.65p ad=49.36p ps=288.6u pd=272.7u  ; tail 760 uA, 38 x the diode
XP1a fa inp tail tail sg13_lv_pmos w=122.6u l=0.2u ng=16 as=25.59p ad=23.29p ps=144.6u pd=128.7u  ; 380 uA, L 0.2
XP1b fb inn tail tail sg13_lv_pmos w=122.6u l=0.2u ng=16 as=25.59p ad=23.29p ps=144.6u pd=128.7u  ; 380 uA, L 0.2
XNSa fa nb vss vss sg13_lv_nmos w=77.04u l=0.8u ng=20 as=15.79p ad=14.64p ps=92.94u pd=84.64u  ; sink 520 uA, L 0.8
XNCa o1a nc fa vss sg13_lv_nmos w=23.33u l=0.3u ng=6 as=5.599p ad=4.433p ps=33.99u pd=25.61u  ; NMOS cascode, 128 uA
XPCa o1a pc ta vdd sg13_lv_pmos w=22.4u l=0.2u ng=6 as=5.376p ad=4.256p ps=32.75u pd=24.68u  ; PMOS cascode
XPKa ta cm vdd vdd sg13_lv_pmos w=18.72u l=0.13u ng=2 as=6.365p ad=3.557p ps=38.8u pd=19.48u  ; CMFB top source, 130 uA
XNSb fb nb vss vss sg13_lv_nmos w=77.04u l=0.8u ng=20 as=15.79p ad=14.64p ps=92.94u pd=84.64u  ; sink 520 uA, L 0.8
XNCb o1b nc fb vss sg13_lv_nmos w=23.33u l=0.3u ng=6 as=5.599p ad=4.433p ps=33.99u pd=25.61u  ; NMOS cascode, 128 uA
XPCb o1b pc tb vdd sg13_lv_pmos w=22.4u l=0.2u ng=6 as=5.376p ad=4.256p ps=32.75u pd=24.68u  ; PMOS cascode
XPKb tb cm vdd vdd sg13_lv_pmos w=18.72u l=0.13u ng=2 as=6.365p ad=3.557p ps=38.8u pd=19.48u  ; CMFB top source, 130 uA
* OUTPUT STAGE
XN2a outp o1a vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA, L 0.13
XP3a outp ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode
XRZa o1a za vss rppd w=1u l=2.1u  ; about 610 ohm
XCMa za outp cap_cmim w=31.57u l=31.57u  ; 1500.0 fF, Miller
XCMap outp vss cparasitic c=150.00f  ; bottom plate, 10% estimate
XN2b outn o1b vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA, L 0.13
XP3b outn ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode
XRZb o1b zb vss rppd w=1u l=2.1u  ; about 610 ohm
XCMb zb outn cap_cmim w=31.57u l=31.57u  ; 1500.0 fF, Miller
XCMbp outn vss cparasitic c=150.00f  ; bottom plate, 10% estimate
* SWITCHED-CAPACITOR CMFB
XCSa vctl senp cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XCSap senp vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XCSb vctl senn cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XCSbp senn vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XNCM cm vctl vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; CMFB transconductor, 22 uA
XPCM dm cm vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; mirror input, L 0.13
XPCC cm pc dm vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; mirror cascode
XCRa ry rxa cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference
XCRap rxa vss cparasitic c=10.00f  ; bottom plate, 10% estimate
XCRb ry rxb cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference
XCRbp rxb vss cparasitic c=10.00f  ; bottom plate, 10% estimate
XSXa rxa p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh to vcm, 8 kohm
XSXb rxb p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY ry p1 nb vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh to nb, 3 kohm
XSSan rxa p2 senp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect to the output
XSSap rxa p2b senp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect, PMOS half
XSSbn rxb p2 senn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSSbp rxb p2b senn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC ry p2 vctl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect to vctl
XSCd vctl p2b vctl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; charge dummy of XSC
* RESET
XRI inp rst inn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; inputs shorted, 285 ohm
XRS o1a rst o1b vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stage-1 outputs shorted, 2.4 kohm
XRO outp rst outn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; outputs shorted, 250 ohm
* WIRE LOADS, ESTIMATED
XWtail tail vss cparasitic c=5f
XWfa fa vss cparasitic c=4f
XWfb fb vss cparasitic c=4f
XWo1a o1a vss cparasitic c=4f
XWo1b o1b vss cparasitic c=4f
XWoutp outp vss cparasitic c=8f
XWoutn outn vss cparasitic c=8f
XWvctl vctl vss cparasitic c=2f
XWcm cm vss cparasitic c=3f
XWry ry vss cparasitic c=2f
.ends ota2
