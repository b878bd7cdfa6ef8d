* a deck whose includes nest, also inside .control
.include tests/cases/crossings/outer.inc
.control
.include tests/cases/crossings/inner.inc
.endc
.end
