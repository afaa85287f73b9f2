# The product converter on a current budget too small for the locked rows.

[converter]
resolution = 6                 # bits
input_range = "0.8 V"
supply = "1.5 V"
current_budget = "120 uA"
comparator_load = "50 fF"      # on every output pin

[rows]
limits = "signoff/fold_slice.limits.toml"   # the locked rows the sizing must meet
