# Stand-in limits of the timing report's tests

[limits]
reference_extracted_pct = 10
