# written for the project's tests of tools/results_table.py
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "main_tt"
figure = "system.charge_error_pct"
max = 1.5
about = "Main function at typical: |Q_a - Q_c|"

[[spec]]
name = "model_agree"
figure = "model.agree_pp"
max = 0.5
about = "Model against the transistors"
