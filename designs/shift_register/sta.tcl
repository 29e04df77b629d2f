# One corner's timed path, run in the corner's run folder. aleff path names the launching and
# the capturing flip-flop in ALEFF_LAUNCH and ALEFF_CAPTURE. The ICG sits in the clock network,
# so the query names flip-flop pins only and the clock part of the full_clock_expanded report
# lists the ICG (Design review, DR-21).
read_liberty aleff.lib
read_verilog mapped.v
link_design shift_register
read_sdc constraints.sdc
set launch $::env(ALEFF_LAUNCH)
set capture $::env(ALEFF_CAPTURE)

# one report per QN edge, each under a line that aleff path splits on
foreach edge {rise fall} {
    puts "Through: $launch/QN $edge"
    report_checks -unconstrained -${edge}_through [get_pins $launch/QN] -to [get_pins $capture/D] \
        -format full_clock_expanded -fields {slew cap input_pins} -digits 4
}
