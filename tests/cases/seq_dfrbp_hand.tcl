# A flip-flop result made by hand for tests/liberty.test

# Every value is distinct and small, ps and fF as ::shoal::seq::cell gives them. The delay
# grid is slews {15 30} ps by loads {2 6} fF. D's checks lie on D slews {10 40} ps by CLK
# slews {15 30 60} ps and RESET_B's on RESET_B slews {20 80} ps by the same CLK slews, so
# that each check template differs from the other and from the delay template.
dict create cell sg13g2_dfrbp_1 pvt typ_1p20V_25C area 52.6176 sequential 1 \
    ff {state {IQ IQN} clocked_on CLK next_state D clear !RESET_B} \
    inputs {
        CLK {rise 3.1 fall 3.3 max_transition 2510 clock 1}
        D {rise 1.1 fall 1.3 max_transition 2520}
        RESET_B {rise 4.1 fall 4.3 max_transition 2530}
    } \
    outputs {Q {function IQ max_capacitance 300} Q_N {function IQN max_capacitance 310}} \
    arcs [list \
        [dict create related CLK pin Q type rising_edge sense non_unate when {} \
             index_1 {15 30} index_2 {2 6} \
             cell_rise {{101 102} {103 104}} rise_transition {{105 106} {107 108}} \
             cell_fall {{111 112} {113 114}} fall_transition {{115 116} {117 118}} misses {}] \
        [dict create related RESET_B pin Q type clear sense positive_unate when {} \
             index_1 {15 30} index_2 {2 6} \
             cell_fall {{121 122} {123 124}} fall_transition {{125 126} {127 128}} misses {}] \
        [dict create related CLK pin Q_N type rising_edge sense non_unate when {} \
             index_1 {15 30} index_2 {2 6} \
             cell_rise {{131 132} {133 134}} rise_transition {{135 136} {137 138}} \
             cell_fall {{141 142} {143 144}} fall_transition {{145 146} {147 148}} misses {}] \
        [dict create related RESET_B pin Q_N type preset sense negative_unate when {} \
             index_1 {15 30} index_2 {2 6} \
             cell_rise {{151 152} {153 154}} rise_transition {{155 156} {157 158}} misses {}]] \
    constraints [list \
        [dict create pin D related CLK type setup_rising when {RESET_B {RESET_B == 1'b1}} \
             index_1 {10 40} index_2 {15 30 60} \
             rise_constraint {{21 22 23} {24 25 26}} fall_constraint {{31 32 33} {34 35 36}} misses {}] \
        [dict create pin D related CLK type hold_rising when {RESET_B {RESET_B == 1'b1}} \
             index_1 {10 40} index_2 {15 30 60} \
             rise_constraint {{-11 -12 -13} {-14 -15 -16}} fall_constraint {{-1 -2 -3} {4 5 6}} misses {}] \
        [dict create pin RESET_B related CLK type recovery_rising when {} \
             index_1 {20 80} index_2 {15 30 60} \
             rise_constraint {{41 42 43} {44 45 46}} misses {}] \
        [dict create pin RESET_B related CLK type removal_rising when {} \
             index_1 {20 80} index_2 {15 30 60} \
             rise_constraint {{-51 -52 -53} {-54 -55 -56}} misses {}] \
        [dict create pin CLK related CLK type min_pulse_width when {} \
             index_1 {15 30 60} \
             rise_constraint {61 62 63} fall_constraint {71 72 73} misses {}] \
        [dict create pin RESET_B related RESET_B type min_pulse_width when {} \
             index_1 {20 80} \
             fall_constraint {81 82} misses {}]]
