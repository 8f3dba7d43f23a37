* cells of the small macro
.subckt pair VDDA VSS VBOOST
XMN top VBOOST VDDA VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP VBOOST VDDA
+ low VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMU unsaved top VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
