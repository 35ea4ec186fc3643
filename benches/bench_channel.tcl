# ------------------------------------------------------------------------------
# bench_channel.tcl : channel loss at 1 GHz and termination level
# ------------------------------------------------------------------------------

proc bench_channel {} {
    set deck [bench::stage channel_ac]
    set values [bench::values [bench::ngspice $deck]]

    set loss [bench::value $values loss_1ghz_db]
    set ohm  [bench::value $values rx_term_ohm]
    set drop [bench::value $values zero_drop_mv]

    # A sign slip in any of these would still look like a number.
    if {$loss <= 0 || $ohm <= 0 || $drop <= 0} {
        error "channel bench: loss $loss dB, rx_term $ohm ohm, zero drop $drop mV"
    }
    bench::figure loss_1ghz_db [format %.3f $loss]
    bench::figure rx_term_ohm  [format %.2f $ohm]
    bench::figure zero_drop_mv [format %.1f $drop]
}
