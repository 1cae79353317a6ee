* column, extracted (test case)
.subckt column bl pch_b
X0 bl wl0 q0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6
Cw0 wl0 vss 1e-15
Cw1 lc0 vss 0.5f
Cw2 lcb0 vss 2e-15
Cw3 wl1 vss 1e-15
Cw4 lc1 vss 0.5f
Cw5 lcb1 vss 2e-15
Cw6 wl2 vss 1e-15
Cw7 lc2 vss 0.5f
Cw8 lcb2 vss 2e-15
Cw9 wl3 vss 1e-15
Cw10 lc3 vss 0.5f
Cw11 lcb3 vss 2e-15
Cw12 wl4 vss 1e-15
Cw13 lc4 vss 0.5f
Cw14 lcb4 vss 2e-15
Cw15 wl5 vss 1e-15
Cw16 lc5 vss 0.5f
Cw17 lcb5 vss 2e-15
Cw18 wl6 vss 1e-15
Cw19 lc6 vss 0.5f
Cw20 lcb6 vss 2e-15
Cw21 wl7 vss 1e-15
Cw22 lc7 vss 0.5f
Cw23 lcb7 vss 2e-15
Cw24 wl8 vss 1e-15
Cw25 lc8 vss 0.5f
Cw26 lcb8 vss 2e-15
Cw27 wl9 vss 1e-15
Cw28 lc9 vss 0.5f
Cw29 lcb9 vss 2e-15
Cw30 wl10 vss 1e-15
Cw31 lc10 vss 0.5f
Cw32 lcb10 vss 2e-15
Cw33 wl11 vss 1e-15
Cw34 lc11 vss 0.5f
Cw35 lcb11 vss 2e-15
Cw36 wl12 vss 1e-15
Cw37 lc12 vss 0.5f
Cw38 lcb12 vss 2e-15
Cw39 wl13 vss 1e-15
Cw40 lc13 vss 0.5f
Cw41 lcb13 vss 2e-15
Cw42 wl14 vss 1e-15
Cw43 lc14 vss 0.5f
Cw44 lcb14 vss 2e-15
Cw45 wl15 vss 1e-15
Cw46 lc15 vss 0.5f
Cw47 lcb15 vss 2e-15
Cw48 bl vss 2e-15
Cw49 bl wl5 3e-15
Cw50 pch_b vss 4e-15
Cw51 wen sae 1.5e-15
.ends column
