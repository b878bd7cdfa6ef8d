* a deck that includes a file the project does not hold
.include tests/cases/crossings/nowhere.inc
.end
