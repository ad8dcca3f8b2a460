export DESIGN_NAME = tl_rx_ctrl
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
