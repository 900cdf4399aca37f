# tb build rules (included by the top Makefile).
