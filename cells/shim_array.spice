* SHIM current-cell array
.subckt shim_array vss vbn vbc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb0 cb1 cb2 cb3

* unit: W/L 2 puts 1 uA near weak inversion for a low Vdsat, 8 um2 keeps sigma(Iu)/Iu near 3%
* cascode: wide and 1 um long, weak inversion, so it takes little headroom
* each cell is m copies of one unit and one cascode, so its mismatch is that of m units
xu1 s1 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc1 c1 vbc s1 vss sg13_lv_nmos w=2u l=1u m=16
xu2 s2 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc2 c2 vbc s2 vss sg13_lv_nmos w=2u l=1u m=16
xu3 s3 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc3 c3 vbc s3 vss sg13_lv_nmos w=2u l=1u m=16
xu4 s4 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc4 c4 vbc s4 vss sg13_lv_nmos w=2u l=1u m=16
xu5 s5 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc5 c5 vbc s5 vss sg13_lv_nmos w=2u l=1u m=16
xu6 s6 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc6 c6 vbc s6 vss sg13_lv_nmos w=2u l=1u m=16
xu7 s7 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc7 c7 vbc s7 vss sg13_lv_nmos w=2u l=1u m=16
xu8 s8 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc8 c8 vbc s8 vss sg13_lv_nmos w=2u l=1u m=16
xu9 s9 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc9 c9 vbc s9 vss sg13_lv_nmos w=2u l=1u m=16
xu10 s10 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc10 c10 vbc s10 vss sg13_lv_nmos w=2u l=1u m=16
xu11 s11 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc11 c11 vbc s11 vss sg13_lv_nmos w=2u l=1u m=16
xu12 s12 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc12 c12 vbc s12 vss sg13_lv_nmos w=2u l=1u m=16
xu13 s13 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc13 c13 vbc s13 vss sg13_lv_nmos w=2u l=1u m=16
xu14 s14 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc14 c14 vbc s14 vss sg13_lv_nmos w=2u l=1u m=16
xu15 s15 vbn vss vss sg13_lv_nmos w=4u l=2u m=16
xc15 c15 vbc s15 vss sg13_lv_nmos w=2u l=1u m=16

* binary cells
xub3 sb3 vbn vss vss sg13_lv_nmos w=4u l=2u m=8
xcb3 cb3 vbc sb3 vss sg13_lv_nmos w=2u l=1u m=8
xub2 sb2 vbn vss vss sg13_lv_nmos w=4u l=2u m=4
xcb2 cb2 vbc sb2 vss sg13_lv_nmos w=2u l=1u m=4
xub1 sb1 vbn vss vss sg13_lv_nmos w=4u l=2u m=2
xcb1 cb1 vbc sb1 vss sg13_lv_nmos w=2u l=1u m=2
xub0 sb0 vbn vss vss sg13_lv_nmos w=4u l=2u m=1
xcb0 cb0 vbc sb0 vss sg13_lv_nmos w=2u l=1u m=1
.ends shim_array
