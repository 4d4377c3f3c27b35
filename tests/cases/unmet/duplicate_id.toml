[[row]]
id = "A1"
what = "first"

[[row]]
id = "A1"
what = "again"
