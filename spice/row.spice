* bench row: 64 column reset switches on the row gate line, their integration nodes and the reset bus

.subckt row ROWG BUS VSS

* row gate line, 16 sections of 350 ohm and 1 pF in all
rg1 ROWG g1 21.875
xcg1 g1 VSS cparasitic c=62.5f
rg2 g1 g2 21.875
xcg2 g2 VSS cparasitic c=62.5f
rg3 g2 g3 21.875
xcg3 g3 VSS cparasitic c=62.5f
rg4 g3 g4 21.875
xcg4 g4 VSS cparasitic c=62.5f
rg5 g4 g5 21.875
xcg5 g5 VSS cparasitic c=62.5f
rg6 g5 g6 21.875
xcg6 g6 VSS cparasitic c=62.5f
rg7 g6 g7 21.875
xcg7 g7 VSS cparasitic c=62.5f
rg8 g7 g8 21.875
xcg8 g8 VSS cparasitic c=62.5f
rg9 g8 g9 21.875
xcg9 g9 VSS cparasitic c=62.5f
rg10 g9 g10 21.875
xcg10 g10 VSS cparasitic c=62.5f
rg11 g10 g11 21.875
xcg11 g11 VSS cparasitic c=62.5f
rg12 g11 g12 21.875
xcg12 g12 VSS cparasitic c=62.5f
rg13 g12 g13 21.875
xcg13 g13 VSS cparasitic c=62.5f
rg14 g13 g14 21.875
xcg14 g14 VSS cparasitic c=62.5f
rg15 g14 g15 21.875
xcg15 g15 VSS cparasitic c=62.5f
rg16 g15 g16 21.875
xcg16 g16 VSS cparasitic c=62.5f

* reset bus, 8 sections of 200 ohm and 0.5 pF in all
rb1 BUS b1 25
xcb1 b1 VSS cparasitic c=62.5f
rb2 b1 b2 25
xcb2 b2 VSS cparasitic c=62.5f
rb3 b2 b3 25
xcb3 b3 VSS cparasitic c=62.5f
rb4 b3 b4 25
xcb4 b4 VSS cparasitic c=62.5f
rb5 b4 b5 25
xcb5 b5 VSS cparasitic c=62.5f
rb6 b5 b6 25
xcb6 b6 VSS cparasitic c=62.5f
rb7 b6 b7 25
xcb7 b7 VSS cparasitic c=62.5f
rb8 b7 b8 25
xcb8 b8 VSS cparasitic c=62.5f

* switches W/L 1/0.6 and 1 pF integration nodes
xm1 b1 g1 n1 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc1 n1 VSS cap_cmim w=25.8u l=25.8u
xm2 b1 g1 n2 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc2 n2 VSS cap_cmim w=25.8u l=25.8u
xm3 b1 g1 n3 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc3 n3 VSS cap_cmim w=25.8u l=25.8u
xm4 b1 g1 n4 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc4 n4 VSS cap_cmim w=25.8u l=25.8u
xm5 b1 g2 n5 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc5 n5 VSS cap_cmim w=25.8u l=25.8u
xm6 b1 g2 n6 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc6 n6 VSS cap_cmim w=25.8u l=25.8u
xm7 b1 g2 n7 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc7 n7 VSS cap_cmim w=25.8u l=25.8u
xm8 b1 g2 n8 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc8 n8 VSS cap_cmim w=25.8u l=25.8u
xm9 b2 g3 n9 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc9 n9 VSS cap_cmim w=25.8u l=25.8u
xm10 b2 g3 n10 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc10 n10 VSS cap_cmim w=25.8u l=25.8u
xm11 b2 g3 n11 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc11 n11 VSS cap_cmim w=25.8u l=25.8u
xm12 b2 g3 n12 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc12 n12 VSS cap_cmim w=25.8u l=25.8u
xm13 b2 g4 n13 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc13 n13 VSS cap_cmim w=25.8u l=25.8u
xm14 b2 g4 n14 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc14 n14 VSS cap_cmim w=25.8u l=25.8u
xm15 b2 g4 n15 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc15 n15 VSS cap_cmim w=25.8u l=25.8u
xm16 b2 g4 n16 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc16 n16 VSS cap_cmim w=25.8u l=25.8u
xm17 b3 g5 n17 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc17 n17 VSS cap_cmim w=25.8u l=25.8u
xm18 b3 g5 n18 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc18 n18 VSS cap_cmim w=25.8u l=25.8u
xm19 b3 g5 n19 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc19 n19 VSS cap_cmim w=25.8u l=25.8u
xm20 b3 g5 n20 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc20 n20 VSS cap_cmim w=25.8u l=25.8u
xm21 b3 g6 n21 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc21 n21 VSS cap_cmim w=25.8u l=25.8u
xm22 b3 g6 n22 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc22 n22 VSS cap_cmim w=25.8u l=25.8u
xm23 b3 g6 n23 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc23 n23 VSS cap_cmim w=25.8u l=25.8u
xm24 b3 g6 n24 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc24 n24 VSS cap_cmim w=25.8u l=25.8u
xm25 b4 g7 n25 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc25 n25 VSS cap_cmim w=25.8u l=25.8u
xm26 b4 g7 n26 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc26 n26 VSS cap_cmim w=25.8u l=25.8u
xm27 b4 g7 n27 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc27 n27 VSS cap_cmim w=25.8u l=25.8u
xm28 b4 g7 n28 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc28 n28 VSS cap_cmim w=25.8u l=25.8u
xm29 b4 g8 n29 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc29 n29 VSS cap_cmim w=25.8u l=25.8u
xm30 b4 g8 n30 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc30 n30 VSS cap_cmim w=25.8u l=25.8u
xm31 b4 g8 n31 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc31 n31 VSS cap_cmim w=25.8u l=25.8u
xm32 b4 g8 n32 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc32 n32 VSS cap_cmim w=25.8u l=25.8u
xm33 b5 g9 n33 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc33 n33 VSS cap_cmim w=25.8u l=25.8u
xm34 b5 g9 n34 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc34 n34 VSS cap_cmim w=25.8u l=25.8u
xm35 b5 g9 n35 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc35 n35 VSS cap_cmim w=25.8u l=25.8u
xm36 b5 g9 n36 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc36 n36 VSS cap_cmim w=25.8u l=25.8u
xm37 b5 g10 n37 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc37 n37 VSS cap_cmim w=25.8u l=25.8u
xm38 b5 g10 n38 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc38 n38 VSS cap_cmim w=25.8u l=25.8u
xm39 b5 g10 n39 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc39 n39 VSS cap_cmim w=25.8u l=25.8u
xm40 b5 g10 n40 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc40 n40 VSS cap_cmim w=25.8u l=25.8u
xm41 b6 g11 n41 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc41 n41 VSS cap_cmim w=25.8u l=25.8u
xm42 b6 g11 n42 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc42 n42 VSS cap_cmim w=25.8u l=25.8u
xm43 b6 g11 n43 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc43 n43 VSS cap_cmim w=25.8u l=25.8u
xm44 b6 g11 n44 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc44 n44 VSS cap_cmim w=25.8u l=25.8u
xm45 b6 g12 n45 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc45 n45 VSS cap_cmim w=25.8u l=25.8u
xm46 b6 g12 n46 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc46 n46 VSS cap_cmim w=25.8u l=25.8u
xm47 b6 g12 n47 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc47 n47 VSS cap_cmim w=25.8u l=25.8u
xm48 b6 g12 n48 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc48 n48 VSS cap_cmim w=25.8u l=25.8u
xm49 b7 g13 n49 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc49 n49 VSS cap_cmim w=25.8u l=25.8u
xm50 b7 g13 n50 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc50 n50 VSS cap_cmim w=25.8u l=25.8u
xm51 b7 g13 n51 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc51 n51 VSS cap_cmim w=25.8u l=25.8u
xm52 b7 g13 n52 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc52 n52 VSS cap_cmim w=25.8u l=25.8u
xm53 b7 g14 n53 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc53 n53 VSS cap_cmim w=25.8u l=25.8u
xm54 b7 g14 n54 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc54 n54 VSS cap_cmim w=25.8u l=25.8u
xm55 b7 g14 n55 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc55 n55 VSS cap_cmim w=25.8u l=25.8u
xm56 b7 g14 n56 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc56 n56 VSS cap_cmim w=25.8u l=25.8u
xm57 b8 g15 n57 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc57 n57 VSS cap_cmim w=25.8u l=25.8u
xm58 b8 g15 n58 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc58 n58 VSS cap_cmim w=25.8u l=25.8u
xm59 b8 g15 n59 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc59 n59 VSS cap_cmim w=25.8u l=25.8u
xm60 b8 g15 n60 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc60 n60 VSS cap_cmim w=25.8u l=25.8u
xm61 b8 g16 n61 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc61 n61 VSS cap_cmim w=25.8u l=25.8u
xm62 b8 g16 n62 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc62 n62 VSS cap_cmim w=25.8u l=25.8u
xm63 b8 g16 n63 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc63 n63 VSS cap_cmim w=25.8u l=25.8u
xm64 b8 g16 n64 VSS sg13_hv_nmos w=1u l=0.6u ng=1
xc64 n64 VSS cap_cmim w=25.8u l=25.8u

.ends row
