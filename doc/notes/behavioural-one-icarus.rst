Behavioural loop: one Icarus model for each ngspice run
=======================================================

We first meant to write the bench-side MMD and PFD in Verilog beside the DSM. A test deck with two
``d_cosim`` models on Icarus stopped at once with "This VVP simulation has already run and can not
be reused", because ``ivlng`` holds a single libvvp simulation for the whole process.

The DSM therefore keeps the only Icarus model, and the divide-by-2, MMD and PFD are built from
XSPICE digital models (``d_fdiv``, ``d_dff`` and gates). The transistor loop has the same limit, so
any other logic that acts during its run must share the DSM wrapper or use XSPICE models.

A second ``tran`` in a deck with the DSM fails with the same message. That message does not begin
with "Error", and a measure after it reads 0, so a deck with the DSM must run exactly one transient
and no ``alter`` or ``reset`` loop.
