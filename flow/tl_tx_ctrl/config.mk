export DESIGN_NAME = tl_tx_ctrl
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
