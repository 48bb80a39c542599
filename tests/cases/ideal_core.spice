* scsr_core stand-in from ideal elements, for the core bench's own tests
* Each half holds 4 kit MIM units at tt, 4 x 75.645 fF. The resistors are chosen so that the plate
* switch (25 ohm) plus the branches that are on give the committed time_constants_ns of 2.1805,
* 1.5278, 1.0704 and 0.75 ns; each resistor is its branch's share less the branch switch (50 ohm).
.subckt scsr_core OUTP OUTN VCM VREF VSS RST BREFP BSSP BREFN BSSN G1 G2 G3 G4

* half P
CP TOPP BOTP 302.58f
SRSTP TOPP VCM RST VSS reset_switch
SBREFP BOTP VREF BREFP VSS plate_switch
SBSSP BOTP VSS BSSP VSS plate_switch
SP1 TOPP MP1 G1 VSS branch_switch
RP1 MP1 OUTP 7131.36
SP2 TOPP MP2 G2 VSS branch_switch
RP2 MP2 OUTP 16676.45
SP3 TOPP MP3 G3 VSS branch_switch
RP3 MP3 OUTP 11624.56
SP4 TOPP MP4 G4 VSS branch_switch
RP4 MP4 OUTP 2403.68

* half N
CN TOPN BOTN 302.58f
SRSTN TOPN VCM RST VSS reset_switch
SBREFN BOTN VREF BREFN VSS plate_switch
SBSSN BOTN VSS BSSN VSS plate_switch
SN1 TOPN MN1 G1 VSS branch_switch
RN1 MN1 OUTN 7131.36
SN2 TOPN MN2 G2 VSS branch_switch
RN2 MN2 OUTN 16676.45
SN3 TOPN MN3 G3 VSS branch_switch
RN3 MN3 OUTN 11624.56
SN4 TOPN MN4 G4 VSS branch_switch
RN4 MN4 OUTN 2403.68

* switches close at mid-supply
.model reset_switch sw vt={vdd/2} vh=0 ron=50 roff=1e12
.model plate_switch sw vt={vdd/2} vh=0 ron=25 roff=1e12
.model branch_switch sw vt={vdd/2} vh=0 ron=50 roff=1e12
.ends scsr_core
