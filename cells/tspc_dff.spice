* tspc_dff: true single-phase positive-edge flip-flop
.subckt tspc_dff d clk q vdd vss

* input stage, transparent while clk is low
xp1 x1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pair with xp2, charges n1 for falling data
xp2 n1 clk x1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as xp1 to keep the series pair balanced
xn1 n1 d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ small, keeps the load on the tap low

* Precharge and evaluate. The clk device sits above the n1 device, so that the falling n2
* does not pull the floating n1 down through the gate overlap and stall its own discharge.
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharges n2 within a quarter cycle
xn3 n2 clk x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast discharge sets clock to q
xn2 x2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xn3 in the stack

* output stage
xp4 qb n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls qb up against the keeper
xn4 qb clk x3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked pull-down, sized with xn5
xn5 x3 n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ stacked pull-down, sized with xn4

* output buffer
xp6 q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the correction gate and the output wire
xn6 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ wide enough for a fast falling q

* Keep qb static while clk is low, because it floats for up to 4 ns between samples.
xp7 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel so the stage overrides it
xn7 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak keeper, long channel so the stage overrides it
.ends tspc_dff
