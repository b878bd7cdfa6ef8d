vouter outer 0 1
.include tests/cases/crossings/inner.inc
