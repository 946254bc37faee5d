* pair drive: the 50 ohm source straight into the section's input

Rdirect in sin 1m
