kind = "cells"
[[corner]
name = "tt"
