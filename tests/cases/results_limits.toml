[[spec]]
name = "settling"
figure = "settling.settle_us"
max = 2.0

[[spec]]
name = "inl_trimmed"
figure = "linearity.inl_trimmed_lsb"
max = 1.0
