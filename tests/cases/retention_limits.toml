# Retention rows in the form of the specification, for the tests of tewa retain
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "retention_acla_dyn_x1"
figure = "retention.acla_dyn_x1_us"
min = 10
unit = "us"
at = {temp = [-40, 27, 125]}
about = "acla_dyn_x1 # held, with a hash in the text"

[[spec]]
name = "retention_150_acla_dyn_x1"
figure = "retention.acla_dyn_x1_us"
min = 12
unit = "us"
at = {temp = [150]}    # next release
about = "acla_dyn_x1 at 150 C"

[[spec]]
name = "retention_acla_dir_x1"
figure = "retention.acla_dir_x1_us"
min = 10
unit = "us"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "retention_ss_acla_dir_x1"
figure = "retention.acla_dir_x1_us"
min = 20.5
at = {temp = [125]}
corners = ["ss"]
reason = "a stricter row at one corner"

[[spec]]
name = "retention_prop_or_kp_x1"
figure = "retention.prop_or_kp_x1_us"
min = 10
unit = "us"
at = {temp = [
    -40,
    27,
    125,
]}
out_of_reach = [
    "first attempt",
    "second attempt",
]

[[spec]]
name = "retention_acla_dyn_x2"
figure = "retention.acla_dyn_x2_us"
min = 10
unit = "us"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "retention_acla_ncb_pcb"
figure = "retention.acla_ncb_pcb_us"
min = 15
unit = "us"
at = {temp = [-40, 27, 125]}
about = "the checkerboard pair, held as one figure"

[[spec]]
name = "gamma_rc"
figure = "gamma_rc.gamma"
min = 1.2667
max = 1.4
corners = ["tt"]
stretch = true
