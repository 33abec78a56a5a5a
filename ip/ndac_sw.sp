* benstim sink DAC cascode-gate switches: gate to VCN on, to VSS off
.subckt ndac_sw VDD VSS VCN N0 N1 N2 N3 N4 C G0 G1 G2 G3 G4 GC

* local complements
* inverter 1u/2u at 0.5u: drives two switch gates
XMI0N N0B N0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI0P N0B N0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N N1B N1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI1P N1B N1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2N N2B N2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI2P N2B N2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI3N N3B N3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI3P N3B N3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI4N N4B N4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI4P N4B N4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMICN CB C VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMICP CB C VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* cascode gates
* pass 2u/0.5u: VGS = VDD - VCN, 1 kOhm into 1.7 pF of bit 4's 64 cascode
* gates, 2 ns; pull-down 2u/0.5u: VGS = VDD
XMG0ON  G0 N0  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG0OFF G0 N0B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG1ON  G1 N1  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG1OFF G1 N1B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG2ON  G2 N2  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG2OFF G2 N2B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG3ON  G3 N3  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG3OFF G3 N3B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG4ON  G4 N4  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG4OFF G4 N4B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* centring cell: 16 cascode gates, the size of bit 2's switch
XMGCON  GC C  VCN VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMGCOFF GC CB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends ndac_sw
