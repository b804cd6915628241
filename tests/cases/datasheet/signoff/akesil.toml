include = "signoff/akesil.limits.toml"

[[spec]]
name = "trim_step"
figure = "offset.step_mv"
max = 4
unit = "mV"
about = "trim step around the trimmed code (transistors)"
samples = 2

[[spec]]
name = "coil_resonance"
figure = "coil.srf_ghz"
min = 4
unit = "GHz"
about = "self-resonance of the coil model"

[[spec]]
name = "trained_setup"
figure = "model.margin_setup_ui"
min = 0.2
unit = "UI"
about = "after training on the model, margin before the edge (model)"
corners = ["ss_hot"]
