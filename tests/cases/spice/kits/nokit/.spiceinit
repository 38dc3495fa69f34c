* Made-up kit for the dependency tests

setcs sourcepath = (  $sourcepath $PDK_ROOT/$PDK/models )
setcs sourcepath = (  $sourcepath $PDK_ROOT/$PDK/cells $PDK_ROOT/$PDK/models )
*setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/ignored )

osdi  '$PDK_ROOT/$PDK/osdi/device.osdi'
