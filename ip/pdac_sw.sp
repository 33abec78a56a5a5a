* benstim source DAC cascode-gate switches: gate to VCP on, to VDD off
.subckt pdac_sw VDD VSS VCP P0 P1 P2 P3 P4 Q0 Q1 Q2 Q3 Q4 G0 G1 G2 G3 G4 T0 T1 T2 T3 T4

* local complements
* inverter 1u/2u at 0.5u: drives two switch gates
XMIP0N P0B P0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIP0P P0B P0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIP1N P1B P1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIP1P P1B P1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIP2N P2B P2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIP2P P2B P2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIP3N P3B P3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIP3P P3B P3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIP4N P4B P4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIP4P P4B P4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIQ0N Q0B Q0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIQ0P Q0B Q0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIQ1N Q1B Q1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIQ1P Q1B Q1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIQ2N Q2B Q2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIQ2P Q2B Q2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIQ3N Q3B Q3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIQ3P Q3B Q3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIQ4N Q4B Q4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIQ4P Q4B Q4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* dac cascode gates
* pass 4u/0.5u: VSG 2.1 V from VCP, 1.5 kOhm into 2.6 pF on G4
* pull-up 4u/0.5u: VSG = VDD
XMG0ON  G0 P0B VCP VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG0OFF G0 P0  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG1ON  G1 P1B VCP VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG1OFF G1 P1  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG2ON  G2 P2B VCP VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG2OFF G2 P2  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG3ON  G3 P3B VCP VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG3OFF G3 P3  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG4ON  G4 P4B VCP VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMG4OFF G4 P4  VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* trim cascode gates
* 1u/0.5u: at most 16 finger gates, 0.65 pF
XMT0ON  T0 Q0B VCP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT0OFF T0 Q0  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT1ON  T1 Q1B VCP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT1OFF T1 Q1  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT2ON  T2 Q2B VCP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT2OFF T2 Q2  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT3ON  T3 Q3B VCP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT3OFF T3 Q3  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT4ON  T4 Q4B VCP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMT4OFF T4 Q4  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends pdac_sw
