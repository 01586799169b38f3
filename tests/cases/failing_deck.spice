Deck with an unknown device model
* written by tests/cases/make_cases.py
M1 d g 0 0 nosuchmodel W=1u L=1u
V1 d 0 1
V2 g 0 1
.control
op
.endc
.end
