vlnggen names and status
========================

Built from ``sar_cosim.sv`` and ``sar_control.sv``, ``ngspice vlnggen`` wrote a library called ``.so``
and a folder ``_obj_dir``, and after a Verilator error it still exited with status 0. The script takes
the library's name from the first argument that ends in ``.v`` and ignores ``.sv`` files for that
purpose, and it ends every path through ``quit``. The Makefile rule therefore passes the wrapper through
a link named ``build/cosim/sar_control.v``, removes the old library first and fails when no library is
found afterwards. ``-Wno-DECLFILENAME`` is set because the link's name differs from the module's.
