# Two combinational results made by hand for tests/seq_report.test

# inv_1 keeps its one arc and narrows its input to 40 ps at the stage check. mux2_1's S -> X
# is made of two side states, keeps a narrowed load and misses, so the report lists it as
# left out; its stage check passes over the whole index. Every value is distinct and small.
list \
    [dict create cell sg13g2_inv_1 pvt typ_1p20V_25C area 5.4432 \
        inputs {A {rise 2.61 fall 2.57 charge {rise 3.71 fall 3.72}
                   fit {rise 2.61 fall 2.57 rise_delay_ff 2.43 rise_transition_ff 2.79 fall_delay_ff 2.36 fall_transition_ff 2.78 driver sg13g2_inv_1 slew_ps 20} max_transition 40}} \
        outputs {Y {function !A max_capacitance 4}} \
        arcs [list [dict create related A pin Y sense negative_unate \
            index_1 {10 20 40} index_2 {1 4} rounds 2 points 13 \
            worst {{cell_rise 1.25 15 1} {cell_fall 1.50 30 4} {rise_transition 0.75 10 2.5} {fall_transition 1.10 20 2.5}} \
            centres {{cell_rise 2.25 15 2.5} {cell_fall 2.50 30 2.5} {rise_transition 1.75 15 2.5} {fall_transition 2.10 30 2.5}} \
            misses {} narrowed {} \
            states [list [dict create side {}]] \
            tally_cell_rise {6} tally_cell_fall {6} tally_rise_transition {6} tally_fall_transition {6} \
            finer [list \
                [dict create when {no side pin} table cell_rise slew_ps 20 load_ff 4 table_ps 30.5 finer_ps 30.48 error_pct 0.0656] \
                [dict create when {no side pin} table fall_transition slew_ps 20 load_ff 4 table_ps 41.25 finer_ps 41.2 error_pct -0.1213]] \
            spread [list \
                [dict create when {no side pin} table cell_fall slew_ps 10 load_ff 1 dc_ps 12.5 after_ps 12.25 spread_ps 0.25] \
                [dict create when {no side pin} table cell_rise slew_ps 40 load_ff 4 dc_ps 51.5 after_ps 51.875 spread_ps -0.375]]]] \
        range [dict create pass 1 max_transition 40 \
            rows [list \
                [dict create pin sg13g2_inv_1/A edge rise driver sg13g2_inv_1 slew_ps 10 receiver_ps 23.5 lumped_ps 23.75 error_pct 1.0638 receiver_transition_ps 30.5 lumped_transition_ps 30.25 transition_error_pct -0.8197 pass 1] \
                [dict create pin sg13g2_inv_1/A edge fall driver sg13g2_buf_8 slew_ps 20 receiver_ps 21.25 lumped_ps 21.5 error_pct 1.1765 receiver_transition_ps 26.75 lumped_transition_ps 26.5 transition_error_pct -0.9346 pass 1]] \
            stopped [list \
                [dict create pin sg13g2_inv_1/A edge rise driver sg13g2_inv_1 slew_ps 60 receiver_ps 40 lumped_ps 38.5 error_pct -3.75 receiver_transition_ps 52.5 lumped_transition_ps 51.75 transition_error_pct -1.4286 pass 0]]] \
        ctx {slews_ps {10 20 40 60}}] \
    [dict create cell sg13g2_mux2_1 pvt typ_1p20V_25C area 18.144 \
        inputs {S {rise 4.42 fall 4.41 charge {rise 6.12 fall 6.04}
                   fit {rise 4.42 fall 4.41 rise_delay_ff 4.21 rise_transition_ff 4.63 fall_delay_ff 4.17 fall_transition_ff 4.65 driver sg13g2_mux2_1 slew_ps 20} max_transition 40}} \
        outputs {X {function (A0&!S)|(A1&S) max_capacitance 8}} \
        arcs [list [dict create related S pin X sense non_unate \
            index_1 {10 20 40} index_2 {1 4 8} rounds 3 points 21 \
            worst {{cell_rise 1.75 15 4} {cell_fall 2.75 30 8} {rise_transition 0.50 10 6} {fall_transition 1.90 40 2.5}} \
            centres {{cell_rise 3.25 15 6} {cell_fall 3.50 30 6} {rise_transition 1.95 15 2.5} {fall_transition 2.20 30 2.5}} \
            misses {{cell_fall 2.75 30 8}} \
            narrowed {{load 16 cell_fall 4.25 30 12}} \
            states [list [dict create side {A0 1 A1 0}] [dict create side {A0 0 A1 1}]] \
            tally_cell_rise {7 2} tally_cell_fall {3 6} tally_rise_transition {5 4} tally_fall_transition {1 8} \
            finer [list \
                [dict create when A0&!A1 table cell_fall slew_ps 20 load_ff 4 table_ps 60.5 finer_ps 60.25 error_pct 0.4149] \
                [dict create when !A0&A1 table cell_rise slew_ps 20 load_ff 4 table_ps 55.25 finer_ps 54.9 error_pct 0.6375]] \
            spread [list \
                [dict create when A0&!A1 table cell_rise slew_ps 40 load_ff 8 dc_ps 80.5 after_ps 78.25 spread_ps 2.25]]]] \
        range [dict create pass 1 max_transition 40 \
            rows [list \
                [dict create pin sg13g2_mux2_1/S edge fall driver sg13g2_mux2_1 slew_ps 40 receiver_ps 88.5 lumped_ps 88.25 error_pct -0.2825 receiver_transition_ps 61.5 lumped_transition_ps 61.25 transition_error_pct -0.4065 pass 1]] \
            stopped {}] \
        ctx {slews_ps {10 20 40}}]
