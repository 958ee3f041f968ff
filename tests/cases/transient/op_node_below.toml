# op_typical.toml with the p side's follower source 0.5 V below ground.

[node]
"x1.xlsp.s" = -0.5
