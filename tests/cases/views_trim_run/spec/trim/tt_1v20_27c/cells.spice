* Written by tests/cases/view_cases.py, which writes every view_ and views_ case; run it again rather than edit this file
* The cells of bench trim
r1 a b 1k
