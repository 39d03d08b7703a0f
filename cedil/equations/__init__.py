"""The current-reuse ILFM paper's equations, as the sizer uses them."""
