namespace eval png {}

# PNM INPUT

# Next header token of a PNM file, skipping white space and comments
proc png::pnm_token {data indexName} {
    upvar 1 $indexName index
    set length [string length $data]
    while {$index < $length} {
        set char [string index $data $index]
        if {$char eq "#"} {
            set end [string first \n $data $index]
            set index [expr {$end < 0 ? $length : $end + 1}]
        } elseif {[string is space $char]} {
            incr index
        } else {
            break
        }
    }
    set start $index
    while {$index < $length && ![string is space [string index $data $index]]} {
        incr index
    }
    return [string range $data $start [expr {$index - 1}]]
}

# Binary PPM only, as written by Magic's plot pnm
proc png::read_pnm {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set index 0
    if {[pnm_token $data index] ne "P6"} {
        error "$path is not a binary PPM (P6) file"
    }
    set fields {}
    foreach name {width height maximum} {
        set value [pnm_token $data index]
        if {![string is digit -strict $value] || $value == 0} {
            error "$path has a bad $name field \"$value\""
        }
        lappend fields [scan $value %d]
    }
    lassign $fields width height maximum
    if {$maximum != 255} {
        error "$path has maximum value $maximum, only 255 is read"
    }

    # Exactly one white space character separates the header from the raster.
    incr index
    set expected [expr {$width * $height * 3}]
    set found [expr {[string length $data] - $index}]
    if {$found != $expected} {
        error "$path holds $found bytes of pixels, its header says $width x $height ($expected bytes)"
    }
    return [dict create width $width height $height pixels [string range $data $index end]]
}

# ROTATION

# Quarter turn clockwise, so the bottom edge ends up on the left
proc png::rotate_clockwise {image} {
    set width [dict get $image width]
    set height [dict get $image height]
    set pixels [dict get $image pixels]
    set stride [expr {3 * $width}]
    set rotated {}
    for {set x 0} {$x < $width} {incr x} {
        set row {}
        for {set offset [expr {($height - 1) * $stride + 3 * $x}]} {$offset >= 0} {incr offset -$stride} {
            append row [string range $pixels $offset [expr {$offset + 2}]]
        }
        append rotated $row
    }
    return [dict create width $height height $width pixels $rotated]
}

# PNG OUTPUT

proc png::chunk {type payload} {
    set crc [zlib crc32 $type$payload]
    return [binary format I [string length $payload]]$type$payload[binary format I $crc]
}

# 8-bit RGB, filter type 0 on every row. Text is a dict of tEXt keywords and values.
proc png::write {path image {text {}}} {
    set width [dict get $image width]
    set height [dict get $image height]
    set pixels [dict get $image pixels]
    set stride [expr {3 * $width}]
    if {[string length $pixels] != $stride * $height} {
        error "pixel data does not match $width x $height"
    }

    set raw {}
    for {set offset 0} {$offset < $stride * $height} {incr offset $stride} {
        append raw \x00 [string range $pixels $offset [expr {$offset + $stride - 1}]]
    }

    set stream \x89PNG\r\n\x1a\n
    append stream [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    dict for {keyword value} $text {
        append stream [chunk tEXt [encoding convertto iso8859-1 $keyword\x00$value]]
    }
    append stream [chunk IDAT [zlib compress $raw 9]]
    append stream [chunk IEND {}]

    set channel [open $path wb]
    puts -nonewline $channel $stream
    close $channel
    return [string length $stream]
}
