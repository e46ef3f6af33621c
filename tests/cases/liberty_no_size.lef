# Hand-written test input for tests/test_liberty.py: a LEF with no SIZE line, not a built view.
VERSION 5.7 ;
MACRO astgate_driver
  CLASS BLOCK ;
END astgate_driver
END LIBRARY
