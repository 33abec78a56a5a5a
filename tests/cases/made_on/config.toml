# written for the project's tests of tools/results_table.py
include = "tests/cases/made_on/limits.toml"

[[bench]]
name = "system"
deck = "tests/cases/made_on/system.sp"

[[bench]]
name = "comparator"
deck = "tests/cases/made_on/comparator.sp"

[[bench]]
name = "source"
deck = "tests/cases/made_on/source.sp"

[[bench]]
name = "sink"
deck = "tests/cases/made_on/sink.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
min = -20
max = 20
about = "Comparator threshold"

[[spec]]
name = "model_post"
figure = "model.post_model_pct"
max = 1.5
about = "Model alone"

[[spec]]
name = "source_current"
figure = "source.current_ua"
max = 200
about = "Source current"

[[spec]]
name = "sink_current"
figure = "sink.current_ua"
max = 200
about = "Sink current"

[[bench]]
name = "pair"
deck = "tests/cases/made_on/pair.sp"

[[spec]]
name = "pair_charge"
figure = "pair.charge_error_pct_0"
max = 0.2
about = "Charge of channel 0 of two"
