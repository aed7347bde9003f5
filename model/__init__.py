"""sinbpsi's behavioural model (numpy): the loop of the architecture, and in later stages its SI cells."""
