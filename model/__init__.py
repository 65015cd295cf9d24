"""furlrx complex-baseband model"""
