# tilesynth build and test
SHELL := /bin/bash
ROOT := $(abspath .)
BUILD := $(ROOT)/build
JOBS := $(shell nproc)
export PDK := ihp-sg13g2

.PHONY: all test
all:

include $(sort $(wildcard mk/*.mk))
