* dac_array: one side's 63 assignable units and the ladder unit, without wire loads (the layout's extraction gives them)
.include ../build/xschem/dac_unit.spice
.include ../build/xschem/ladder_unit.spice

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
.ends dac_array
