* case: the two blocks

.subckt case_drawn A B VSS
r1 A B 1k
.ends case_drawn

.subckt case_plain A B VSS
r1 A B 1k
.ends case_plain
