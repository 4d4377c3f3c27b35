# A row with a misspelt key.
[[row]]
id = "A1"
what = "first"

[[row]]
id = "A2"
what = "second"
test = ["tests/unit/test_x.py::test_y"]
