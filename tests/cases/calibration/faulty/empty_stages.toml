# A chain without stages.

name           = "empty_stages"
source_slew_ns = 0.0966
stage          = []
