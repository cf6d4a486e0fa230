# prch_drv_x4 characterisation set-up

dict create \
    inputs {PRE} \
    output {DIS PRE_N} \
    function {DIS {PRE} PRE_N {!PRE}} \
    precharge {} \
    evaluate {} \
    arcs {
        {pin PRE to DIS sense positive_unate edge rise side {}}
        {pin PRE to DIS sense positive_unate edge fall side {PRE 1}}
        {pin PRE to PRE_N sense negative_unate edge fall side {}}
        {pin PRE to PRE_N sense negative_unate edge rise side {PRE 1}}
    } \
    leakage {
        {when {!PRE} phase evaluate set {}}
        {when {PRE} phase evaluate set {PRE 1}}
    }
