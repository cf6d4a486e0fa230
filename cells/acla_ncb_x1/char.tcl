# acla_ncb_x1 characterisation set-up

# Y is the evaluation node itself. U is low whenever PRE_N is, because a
# pull-down that conducts against Mpre leaves Y between the rails, so PRE_N adds
# nothing to the function: the precharge only restores Y. The pull-down inputs
# are measured with the foot on, which gives their gates a channel.
dict create \
    inputs {U M YN YE YW YS PRE_N} \
    output Y \
    dynamic {Y foot} \
    nodeset {Y 1 hold 0} \
    capacitance {M {U 1} YN {U 1} YE {U 1} YW {U 1} YS {U 1}} \
    function {!(U & (M | YN | YE | YW | YS))} \
    precharge {PRE_N 0} \
    evaluate {PRE_N 1} \
    arcs {
        {pin U sense negative_unate edge fall side {M 1}}
        {pin M sense negative_unate edge fall side {U 1}}
        {pin YN sense negative_unate edge fall side {U 1}}
        {pin YE sense negative_unate edge fall side {U 1}}
        {pin YW sense negative_unate edge fall side {U 1}}
        {pin YS sense negative_unate edge fall side {U 1}}
    } \
    leakage {
        {when {!PRE_N & !U & !M & !YN & !YE & !YW & !YS} phase precharge set {}}
        {when {PRE_N & U & !M & !YN & !YE & !YW & !YS} phase evaluate set {U 1}}
        {when {PRE_N & U & M & !YN & !YE & !YW & !YS} phase evaluate set {U 1 M 1}}
    }
