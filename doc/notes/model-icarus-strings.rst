Model: parameter reader and Icarus 13 string handling
=====================================================

The first runs of the model's parameter reader stopped on valid files. A comment line was read as the
key ``stand-in``, ``fref`` was read as ``f``, and every filter value came out as 0, so the check for
positive values failed. Three behaviours of Icarus 13 were at work:

- A variable declared inside a ``for`` body of an automatic task kept its first value, so the comment
  flag never rose after the first character.
- The escapes ``"\t"``, ``"\n"`` and ``"\r"`` compared with a ``byte`` matched the letters themselves,
  so ``r`` counted as white space.
- ``atoreal()`` called on an element of a string array returns 0, while the same call on a plain
  string variable works.

The reader now declares its variables at the top of each task, compares characters with their codes
(9, 10, 13, 32), and copies each token to a string variable before ``atoreal()``. Because
``atoreal()`` also reads garbage as 0, every number is checked character by character first.
``tests/test_model.py`` loads a good file and four broken ones.

The known-answer bench met a fourth behaviour: a ``wait`` on the size of a queue never wakes, so it
counts its edges in an ``int`` as well.
