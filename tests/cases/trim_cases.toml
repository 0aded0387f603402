# ============================================================================
# trim_cases.toml        Synthetic code-0 readings for the trim function
# ============================================================================
# Known-code cases: readings are built from the trim table so that the part's
# predicted slope at 'code' misses the target by 'miss' steps of the table
# (under half a step, so the code is still the nearest one).

[[known]]
code = 0
cold_vref = 0.7480
miss = 0.0

[[known]]
code = 3
cold_vref = 0.7512
miss = 0.3

[[known]]
code = 9
cold_vref = 0.7405
miss = -0.4

[[known]]
code = 16
cold_vref = 0.7500
miss = 0.0

[[known]]
code = 24
cold_vref = 0.7620
miss = 0.25

[[known]]
code = 31
cold_vref = 0.7555
miss = -0.2

# A larger code-0 slope must give a higher code.
[[ordered]]
lower_slope_mv = 4.0
higher_slope_mv = 9.0

# Readings that must be refused.
[[bad]]
name = "swapped temperatures"
cold_temperature = 85.0
cold_vref = 0.7560
hot_temperature = 27.0
hot_vref = 0.7500

[[bad]]
name = "equal temperatures"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 27.0
hot_vref = 0.7510

[[bad]]
name = "falling slope"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 85.0
hot_vref = 0.7488

[[bad]]
name = "flat slope"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 85.0
hot_vref = 0.7500

[[bad]]
name = "slope beyond the trim range"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 85.0
hot_vref = 0.8500

[[bad]]
name = "missing hot reading"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 85.0
hot_vref = "missing"

[[bad]]
name = "non-finite cold reading"
cold_temperature = 27.0
cold_vref = "nan"
hot_temperature = 85.0
hot_vref = 0.7550

[[bad]]
name = "garbled reading"
cold_temperature = 27.0
cold_vref = 0.7500
hot_temperature = 85.0
hot_vref = "0.75x"
