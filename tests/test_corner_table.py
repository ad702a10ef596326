import corner_table


def test_printed_reads_print_and_meas_lines():
    text = "\n".join([
        "step_db = 1.2134630000e+01",
        "vds_m1_hi_v         =  5.372709e-01 at=  2.286014e-07",
        "ripple_avg          =  -1.5e-03 from=  4.0e-07 to=  5.0e-07",
        "No. of Data Rows : 9",
        "gain = 12 dB",
        "bad = 1.0 at= later",
    ])
    assert corner_table.printed(text) == {"step_db": 12.13463, "vds_m1_hi_v": 0.5372709,
                                          "ripple_avg": -1.5e-3}
