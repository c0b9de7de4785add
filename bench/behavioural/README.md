# Behavioural stand-ins (bench files, not product IP)

One stand-in for each leaf block of `../../shared/spec/blocks.md`, with the same ports in the same
order, made of ideal elements (controlled sources, switches, R and C). They close the lane
before any transistor goes in, so that the bench, the channel, the decision and the comparison
are known good. They are never listed as cells in `signoff/rafter.toml`, and no sign-off bench
uses them: only `tests/test_behavioural_lane.py` and `bench/rafter_bench.py --behavioural` do.
