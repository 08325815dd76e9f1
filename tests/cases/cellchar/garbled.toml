name = "caselib
slews = [0.05, 0.2
