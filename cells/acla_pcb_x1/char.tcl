# acla_pcb_x1 characterisation set-up

# U, M and the neighbour inputs are active low and wait high. U is high
# whenever DIS is, because a pull-up that conducts against Mdis leaves Y between
# the rails, so DIS adds nothing to the function: the precharge only clears Y.
# The pull-up inputs are measured with the head on, which gives their gates a
# channel.
dict create \
    inputs {U M YN YE YW YS DIS} \
    output Y \
    dynamic {Y head} \
    nodeset {Y 0 hold 1} \
    capacitance {M {U 0} YN {U 0} YE {U 0} YW {U 0} YS {U 0}} \
    function {!U & !(M & YN & YE & YW & YS)} \
    precharge {DIS 1 U 1 M 1 YN 1 YE 1 YW 1 YS 1} \
    evaluate {DIS 0 U 1 M 1 YN 1 YE 1 YW 1 YS 1} \
    arcs {
        {pin U sense negative_unate edge rise side {M 0}}
        {pin M sense negative_unate edge rise side {U 0}}
        {pin YN sense negative_unate edge rise side {U 0}}
        {pin YE sense negative_unate edge rise side {U 0}}
        {pin YW sense negative_unate edge rise side {U 0}}
        {pin YS sense negative_unate edge rise side {U 0}}
    } \
    leakage {
        {when {DIS & U & M & YN & YE & YW & YS} phase precharge set {}}
        {when {!DIS & !U & M & YN & YE & YW & YS} phase evaluate set {U 0}}
        {when {!DIS & !U & !M & YN & YE & YW & YS} phase evaluate set {U 0 M 0}}
    }
