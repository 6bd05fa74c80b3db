* DAC sides

.subckt dac_array TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 C0 C1 C2 C3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFP VREFN VDD VSS

* assignable units
xunit0 TOP U0 VREFP VREFN VSS dac_unit
xunit1 TOP U1 VREFP VREFN VSS dac_unit
xunit2 TOP U2 VREFP VREFN VSS dac_unit
xunit3 TOP U3 VREFP VREFN VSS dac_unit
xunit4 TOP U4 VREFP VREFN VSS dac_unit
xunit5 TOP U5 VREFP VREFN VSS dac_unit
xunit6 TOP U6 VREFP VREFN VSS dac_unit
xunit7 TOP U7 VREFP VREFN VSS dac_unit
xunit8 TOP U8 VREFP VREFN VSS dac_unit
xunit9 TOP U9 VREFP VREFN VSS dac_unit
xunit10 TOP U10 VREFP VREFN VSS dac_unit
xunit11 TOP U11 VREFP VREFN VSS dac_unit
xunit12 TOP U12 VREFP VREFN VSS dac_unit
xunit13 TOP U13 VREFP VREFN VSS dac_unit
xunit14 TOP U14 VREFP VREFN VSS dac_unit
xunit15 TOP U15 VREFP VREFN VSS dac_unit
xunit16 TOP U16 VREFP VREFN VSS dac_unit
xunit17 TOP U17 VREFP VREFN VSS dac_unit
xunit18 TOP U18 VREFP VREFN VSS dac_unit
xunit19 TOP U19 VREFP VREFN VSS dac_unit
xunit20 TOP U20 VREFP VREFN VSS dac_unit
xunit21 TOP U21 VREFP VREFN VSS dac_unit
xunit22 TOP U22 VREFP VREFN VSS dac_unit
xunit23 TOP U23 VREFP VREFN VSS dac_unit
xunit24 TOP U24 VREFP VREFN VSS dac_unit
xunit25 TOP U25 VREFP VREFN VSS dac_unit
xunit26 TOP U26 VREFP VREFN VSS dac_unit
xunit27 TOP U27 VREFP VREFN VSS dac_unit
xunit28 TOP U28 VREFP VREFN VSS dac_unit
xunit29 TOP U29 VREFP VREFN VSS dac_unit
xunit30 TOP U30 VREFP VREFN VSS dac_unit
xunit31 TOP U31 VREFP VREFN VSS dac_unit
xunit32 TOP U32 VREFP VREFN VSS dac_unit
xunit33 TOP U33 VREFP VREFN VSS dac_unit
xunit34 TOP U34 VREFP VREFN VSS dac_unit
xunit35 TOP U35 VREFP VREFN VSS dac_unit
xunit36 TOP U36 VREFP VREFN VSS dac_unit
xunit37 TOP U37 VREFP VREFN VSS dac_unit
xunit38 TOP U38 VREFP VREFN VSS dac_unit
xunit39 TOP U39 VREFP VREFN VSS dac_unit
xunit40 TOP U40 VREFP VREFN VSS dac_unit
xunit41 TOP U41 VREFP VREFN VSS dac_unit
xunit42 TOP U42 VREFP VREFN VSS dac_unit
xunit43 TOP U43 VREFP VREFN VSS dac_unit
xunit44 TOP U44 VREFP VREFN VSS dac_unit
xunit45 TOP U45 VREFP VREFN VSS dac_unit
xunit46 TOP U46 VREFP VREFN VSS dac_unit
xunit47 TOP U47 VREFP VREFN VSS dac_unit
xunit48 TOP U48 VREFP VREFN VSS dac_unit
xunit49 TOP U49 VREFP VREFN VSS dac_unit
xunit50 TOP U50 VREFP VREFN VSS dac_unit
xunit51 TOP U51 VREFP VREFN VSS dac_unit
xunit52 TOP U52 VREFP VREFN VSS dac_unit
xunit53 TOP U53 VREFP VREFN VSS dac_unit
xunit54 TOP U54 VREFP VREFN VSS dac_unit
xunit55 TOP U55 VREFP VREFN VSS dac_unit
xunit56 TOP U56 VREFP VREFN VSS dac_unit
xunit57 TOP U57 VREFP VREFN VSS dac_unit
xunit58 TOP U58 VREFP VREFN VSS dac_unit
xunit59 TOP U59 VREFP VREFN VSS dac_unit
xunit60 TOP U60 VREFP VREFN VSS dac_unit
xunit61 TOP U61 VREFP VREFN VSS dac_unit
xunit62 TOP U62 VREFP VREFN VSS dac_unit

* ladder unit
xladder TOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 VDD VSS ladder_unit

* estimated wire loads
* The top plate of the drawn array (plates joined as a metal4 mesh, one exit strap)
* extracts to 32 fF against fixed nets: 21 fF to VSS and the substrate, 9 fF to VREFN,
* 2 fF to VREFP, under 1 fF to the lines. With the switch junction and the comparator
* input the top-plate parasitic stays within 2% of the 64 units.
cwire_top TOP VSS 32f
cwire_u0 U0 VSS 4f
cwire_u1 U1 VSS 4f
cwire_u2 U2 VSS 4f
cwire_u3 U3 VSS 4f
cwire_u4 U4 VSS 4f
cwire_u5 U5 VSS 4f
cwire_u6 U6 VSS 4f
cwire_u7 U7 VSS 4f
cwire_u8 U8 VSS 4f
cwire_u9 U9 VSS 4f
cwire_u10 U10 VSS 4f
cwire_u11 U11 VSS 4f
cwire_u12 U12 VSS 4f
cwire_u13 U13 VSS 4f
cwire_u14 U14 VSS 4f
cwire_u15 U15 VSS 4f
cwire_u16 U16 VSS 4f
cwire_u17 U17 VSS 4f
cwire_u18 U18 VSS 4f
cwire_u19 U19 VSS 4f
cwire_u20 U20 VSS 4f
cwire_u21 U21 VSS 4f
cwire_u22 U22 VSS 4f
cwire_u23 U23 VSS 4f
cwire_u24 U24 VSS 4f
cwire_u25 U25 VSS 4f
cwire_u26 U26 VSS 4f
cwire_u27 U27 VSS 4f
cwire_u28 U28 VSS 4f
cwire_u29 U29 VSS 4f
cwire_u30 U30 VSS 4f
cwire_u31 U31 VSS 4f
cwire_u32 U32 VSS 4f
cwire_u33 U33 VSS 4f
cwire_u34 U34 VSS 4f
cwire_u35 U35 VSS 4f
cwire_u36 U36 VSS 4f
cwire_u37 U37 VSS 4f
cwire_u38 U38 VSS 4f
cwire_u39 U39 VSS 4f
cwire_u40 U40 VSS 4f
cwire_u41 U41 VSS 4f
cwire_u42 U42 VSS 4f
cwire_u43 U43 VSS 4f
cwire_u44 U44 VSS 4f
cwire_u45 U45 VSS 4f
cwire_u46 U46 VSS 4f
cwire_u47 U47 VSS 4f
cwire_u48 U48 VSS 4f
cwire_u49 U49 VSS 4f
cwire_u50 U50 VSS 4f
cwire_u51 U51 VSS 4f
cwire_u52 U52 VSS 4f
cwire_u53 U53 VSS 4f
cwire_u54 U54 VSS 4f
cwire_u55 U55 VSS 4f
cwire_u56 U56 VSS 4f
cwire_u57 U57 VSS 4f
cwire_u58 U58 VSS 4f
cwire_u59 U59 VSS 4f
cwire_u60 U60 VSS 4f
cwire_u61 U61 VSS 4f
cwire_u62 U62 VSS 4f
cwire_c0 C0 VSS 4f
cwire_c1 C1 VSS 4f
cwire_c2 C2 VSS 4f
cwire_c3 C3 VSS 4f
cwire_vrefp VREFP VSS 60f
cwire_vrefn VREFN VSS 60f
.ends dac_array

.subckt dac_side_p TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 C0 C1 C2 C3 VREFP VREFN VDD VSS
* T[k] is L[k+1], so code NOT t selects L(16 - t)
xarray TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 C0 C1 C2 C3 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 VREFP VREFP VREFN VDD VSS dac_array
xladder VREFP VREFN L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 VSS reference_ladder

* estimated wire loads, ladder to ladder unit
cwire_l1 L1 VSS 5f
cwire_l2 L2 VSS 5f
cwire_l3 L3 VSS 5f
cwire_l4 L4 VSS 5f
cwire_l5 L5 VSS 5f
cwire_l6 L6 VSS 5f
cwire_l7 L7 VSS 5f
cwire_l8 L8 VSS 5f
cwire_l9 L9 VSS 5f
cwire_l10 L10 VSS 5f
cwire_l11 L11 VSS 5f
cwire_l12 L12 VSS 5f
cwire_l13 L13 VSS 5f
cwire_l14 L14 VSS 5f
cwire_l15 L15 VSS 5f
.ends dac_side_p

.subckt dac_side_n TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 C0 C1 C2 C3 VREFP VREFN VDD VSS
* T[k] is L[k], so code t selects L(t)
xarray TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 U32 U33 U34 U35 U36 U37 U38 U39 U40 U41 U42 U43 U44 U45 U46 U47 U48 U49 U50 U51 U52 U53 U54 U55 U56 U57 U58 U59 U60 U61 U62 C0 C1 C2 C3 VREFN L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 VREFP VREFN VDD VSS dac_array
xladder VREFP VREFN L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 VSS reference_ladder

* estimated wire loads, ladder to ladder unit
cwire_l1 L1 VSS 5f
cwire_l2 L2 VSS 5f
cwire_l3 L3 VSS 5f
cwire_l4 L4 VSS 5f
cwire_l5 L5 VSS 5f
cwire_l6 L6 VSS 5f
cwire_l7 L7 VSS 5f
cwire_l8 L8 VSS 5f
cwire_l9 L9 VSS 5f
cwire_l10 L10 VSS 5f
cwire_l11 L11 VSS 5f
cwire_l12 L12 VSS 5f
cwire_l13 L13 VSS 5f
cwire_l14 L14 VSS 5f
cwire_l15 L15 VSS 5f
.ends dac_side_n
