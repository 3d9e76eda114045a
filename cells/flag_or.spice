* flag_or: OR2 merging the two stages' flags
.subckt flag_or a b y vdd vss
xp1 x1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series pair, twice the single pmos
xp2 yb b x1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series pair, twice the single pmos
xn1 yb a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ parallel pull-down, near minimum
xn2 yb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ parallel pull-down, near minimum
xp3 y yb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the flag wire to the flag flop
xn3 y yb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half the pmos
cw_y y vss 2f
.ends flag_or
