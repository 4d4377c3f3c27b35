[[row]]
id = "A1"
what = "two thresholds on one figure"
figures = [{ name = "sites:budl_qmux_1", max = 8, min = 2 }]
