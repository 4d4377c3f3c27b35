[[row]]
id = "A1"
what = "a figure nobody measures"
figures = [{ name = "speed:budl_qmux_1", max = 1 }]
