# Crossed table cases

Written for tests/test_crossed_table.py: values.csv has two rows at three crossings in the layout of a sign-off values file, and garbled.csv a value that is not a number.
