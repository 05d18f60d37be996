"""arrpipe: measurement, encoding and bench code of the pipelined converter."""
