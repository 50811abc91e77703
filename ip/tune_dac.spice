* tune_dac: 5-bit binary cascoded nmos current dac on a 24-unit base, 0.5 uA per unit
.subckt tune_dac iref code0 code1 code2 code3 code4 iout vdd vss

* junctions: ad = as = ng*wf*0.29u, pd = ps = ng*2*(wf + 0.29u), wf the finger width

* reference, 20 units
* the reference cascode sits on vcasc so that its mirror sees nearly the vds of
* the legs. at ff it drops into triode, which raises the unit by about 1.5 % and
* leaves the code steps alone.
* gm/ID 11, 0.67 uA/um at L 6u: matching about 2 % per unit, vdsat 0.17 V
xmirror_ref mirror_ref iref vss vss sg13_lv_nmos w=15u l=6u ng=20 ad=4.35p as=4.35p pd=41.6u ps=41.6u
* gm/ID 22, 0.25 uA/um at L 2u: low vdsat for the 0.45 V floor, L for rout
xcascode_ref iref vcasc mirror_ref vss sg13_lv_nmos w=40u l=2u ng=20 ad=11.6p as=11.6p pd=91.6u ps=91.6u

* cascode bias
* two mirror units at gm/ID 11, 1 uA into the pmos copy
xbias_leg pbias iref vss vss sg13_lv_nmos w=1.5u l=6u ng=2 ad=0.435p as=0.435p pd=4.16u ps=4.16u
* gm/ID 9, 1 uA/um at L 2u: plain 1:1 copy
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpbias_mirror vcasc pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* gm/ID 5.6, 2 uA/um at L 10u: lifts vcasc about a mirror vdsat plus 0.1 V above the cascode vgs
xvcasc_diode vcasc vcasc vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* base, 24 units, always on
xmirror_base mirror_base iref vss vss sg13_lv_nmos w=18u l=6u ng=24 ad=5.22p as=5.22p pd=49.92u ps=49.92u
xcascode_base steer_base vcasc mirror_base vss sg13_lv_nmos w=48u l=2u ng=24 ad=13.92p as=13.92p pd=109.92u ps=109.92u
* gate on vdd: same drop as a bit switch
xswitch_base iout vdd steer_base vss sg13_lv_nmos w=12u l=0.5u ng=24 ad=3.48p as=3.48p pd=37.92u ps=37.92u

* binary bits
* each bit steers its leg between iout (nmos, code high) and vdd (pmos, code
* low), both gated by the code pin. an off leg keeps running into vdd, so its
* mirror drain and cascode stay biased and the leg turns on at its settled
* current, and at no point during a code change is the leg left without a path.
* switches 0.5u/0.5u per unit: 9 to 14 mV drop when on, leakage below 0.05 % of the leg at ff

* bit 0, 1 unit
xmirror0 mirror0 iref vss vss sg13_lv_nmos w=0.75u l=6u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u
xcascode0 steer0 vcasc mirror0 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xswitch0 iout code0 steer0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdump0 steer0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* bit 1, 2 units
xmirror1 mirror1 iref vss vss sg13_lv_nmos w=1.5u l=6u ng=2 ad=0.435p as=0.435p pd=4.16u ps=4.16u
xcascode1 steer1 vcasc mirror1 vss sg13_lv_nmos w=4u l=2u ng=2 ad=1.16p as=1.16p pd=9.16u ps=9.16u
xswitch1 iout code1 steer1 vss sg13_lv_nmos w=1u l=0.5u ng=2 ad=0.29p as=0.29p pd=3.16u ps=3.16u
xdump1 steer1 code1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 ad=0.29p as=0.29p pd=3.16u ps=3.16u

* bit 2, 4 units
xmirror2 mirror2 iref vss vss sg13_lv_nmos w=3u l=6u ng=4 ad=0.87p as=0.87p pd=8.32u ps=8.32u
xcascode2 steer2 vcasc mirror2 vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.32p as=2.32p pd=18.32u ps=18.32u
xswitch2 iout code2 steer2 vss sg13_lv_nmos w=2u l=0.5u ng=4 ad=0.58p as=0.58p pd=6.32u ps=6.32u
xdump2 steer2 code2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 ad=0.58p as=0.58p pd=6.32u ps=6.32u

* bit 3, 8 units
xmirror3 mirror3 iref vss vss sg13_lv_nmos w=6u l=6u ng=8 ad=1.74p as=1.74p pd=16.64u ps=16.64u
xcascode3 steer3 vcasc mirror3 vss sg13_lv_nmos w=16u l=2u ng=8 ad=4.64p as=4.64p pd=36.64u ps=36.64u
xswitch3 iout code3 steer3 vss sg13_lv_nmos w=4u l=0.5u ng=8 ad=1.16p as=1.16p pd=12.64u ps=12.64u
xdump3 steer3 code3 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=8 ad=1.16p as=1.16p pd=12.64u ps=12.64u

* bit 4, 16 units
xmirror4 mirror4 iref vss vss sg13_lv_nmos w=12u l=6u ng=16 ad=3.48p as=3.48p pd=33.28u ps=33.28u
xcascode4 steer4 vcasc mirror4 vss sg13_lv_nmos w=32u l=2u ng=16 ad=9.28p as=9.28p pd=73.28u ps=73.28u
xswitch4 iout code4 steer4 vss sg13_lv_nmos w=8u l=0.5u ng=16 ad=2.32p as=2.32p pd=25.28u ps=25.28u
xdump4 steer4 code4 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=16 ad=2.32p as=2.32p pd=25.28u ps=25.28u

* wire loads
* lengths assume a 22 x 50 um common-centroid mirror array of 77 units under a
* 27 x 27 um cascode array, with switches along the top. port nets carry their
* run inside the block only.
* 200 um route, gate rows and spine
Cw_iref iref vss {0.1f*200}
* 250 um route, cascode gate rows and spine
Cw_vcasc vcasc vss {0.1f*250}
* 10 um route
Cw_pbias pbias vss {0.1f*10}
* 100 um route
Cw_mirror_ref mirror_ref vss {0.1f*100}
* 110 um route
Cw_mirror_base mirror_base vss {0.1f*110}
* 10 um route
Cw_mirror0 mirror0 vss {0.1f*10}
* 20 um route
Cw_mirror1 mirror1 vss {0.1f*20}
* 30 um route
Cw_mirror2 mirror2 vss {0.1f*30}
* 50 um route
Cw_mirror3 mirror3 vss {0.1f*50}
* 80 um route
Cw_mirror4 mirror4 vss {0.1f*80}
* 40 um route
Cw_steer_base steer_base vss {0.1f*40}
* 10 um route
Cw_steer0 steer0 vss {0.1f*10}
* 15 um route
Cw_steer1 steer1 vss {0.1f*15}
* 20 um route
Cw_steer2 steer2 vss {0.1f*20}
* 25 um route
Cw_steer3 steer3 vss {0.1f*25}
* 30 um route
Cw_steer4 steer4 vss {0.1f*30}
* 40 um route along the switch row
Cw_iout iout vss {0.1f*40}
* 10 um route each, 20 um for bit 4
Cw_code0 code0 vss {0.1f*10}
Cw_code1 code1 vss {0.1f*10}
Cw_code2 code2 vss {0.1f*10}
Cw_code3 code3 vss {0.1f*10}
Cw_code4 code4 vss {0.1f*20}

.ends tune_dac
