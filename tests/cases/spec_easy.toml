# The product converter against loose rows, which a sizing can meet.

[converter]
resolution = 6                 # bits
input_range = "0.8 V"
supply = "1.5 V"
current_budget = "200 uA"
comparator_load = "50 fF"      # on every output pin

[rows]
limits = "tests/cases/sizer_easy.limits.toml"   # loose rows that a sizing can meet
