# Model sweep at tt failed: the model run did not complete
# command: tb_model
# exit status of the model run: 1
